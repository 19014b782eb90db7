"""Print the transfer bench's thresholds as a table of code against range."""

import sys

from measure import linearity


def read_thresholds(lines):
    thresholds = {"low": {}, "high": {}}
    for line in lines:
        parts = line.split()
        if len(parts) == 4 and parts[0] == "#" and parts[1] in thresholds:
            thresholds[parts[1]][int(parts[2])] = float(parts[3])
    for range_name, values in thresholds.items():
        if sorted(values) != list(range(32)):
            raise linearity.MeasurementError(f"{range_name} range: codes {sorted(values)} in the log")
    return {name: [values[code] for code in range(32)] for name, values in thresholds.items()}


def main(path):
    with open(path) as log:
        thresholds = read_thresholds(log)
    dnl = {name: [0.0] + linearity.dnl(values) for name, values in thresholds.items()}
    print("code  low (mV)  DNL (LSB)  high (mV)  DNL (LSB)")
    for code in range(32):
        print(f"{code:4d}  {thresholds['low'][code] * 1e3:8.3f}  {dnl['low'][code]:+9.3f}"
              f"  {thresholds['high'][code] * 1e3:9.3f}  {dnl['high'][code]:+9.3f}")
    for name, values in thresholds.items():
        figures = linearity.figures(values)
        print(f"{name} range: {figures['range_mv']:.2f} mV, DNL {figures['dnl_lsb']:.3f} LSB, "
              f"INL {figures['inl_lsb']:.3f} LSB")


if __name__ == "__main__":
    main(sys.argv[1])
