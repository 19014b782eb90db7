#!/bin/sh
# Icarus runs of the sequencer benches: sh tb/run.sh bench|reset

case "$1" in
    bench)
        top=seq_tb
        sources="rtl/pixel_cfg.sv tb/channel_model.sv tb/seq_tb.sv"
        figure=failures
        ;;
    reset)
        top=seq_reset_tb
        sources="rtl/pixel_cfg.sv tb/seq_reset_tb.sv"
        figure=unknown_outputs
        ;;
    *)
        echo "usage: sh tb/run.sh bench|reset" >&2
        exit 2
        ;;
esac

out=${SIGNOFF_DIR:-build/tb}
mkdir -p "$out" || exit 1

iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" rtl/seq.sv $sources || exit 1

vvp -n "$out/$top.vvp" >"$out/$top.log"
status=$?
cat "$out/$top.log"

# a bench that stops early prints no figure, and that must fail the run
if [ "$status" -ne 0 ]; then
    echo "$top: vvp exited with status $status" >&2
    exit 1
fi
if ! grep -q "^$figure = [0-9][0-9]*\$" "$out/$top.log"; then
    echo "$top: no '$figure' line, the bench did not reach its end" >&2
    exit 1
fi
