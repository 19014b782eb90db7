* unit source mismatch, 200 units at the low-range LSB current
.param iref=0.3u wu=0.42 lu=9

* DAC unit: two wu/lu halves in series through mid, gates joined, both bodies on s
.subckt unit d g s
xa mid g s s sky130_fd_pr__pfet_01v8 L={lu} W={wu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
+ nrd={0.29/wu} nrs={0.29/wu} sa=0 sb=0 sd=0
xb d g mid s sky130_fd_pr__pfet_01v8 L={lu} W={wu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
+ nrd={0.29/wu} nrs={0.29/wu} sa=0 sb=0 sd=0
.ends

vdd vdd 0 {vdd}
iref vbp 0 {iref}

* diode of 32 units
xd1 vbp vbp vdd unit
xd2 vbp vbp vdd unit
xd3 vbp vbp vdd unit
xd4 vbp vbp vdd unit
xd5 vbp vbp vdd unit
xd6 vbp vbp vdd unit
xd7 vbp vbp vdd unit
xd8 vbp vbp vdd unit
xd9 vbp vbp vdd unit
xd10 vbp vbp vdd unit
xd11 vbp vbp vdd unit
xd12 vbp vbp vdd unit
xd13 vbp vbp vdd unit
xd14 vbp vbp vdd unit
xd15 vbp vbp vdd unit
xd16 vbp vbp vdd unit
xd17 vbp vbp vdd unit
xd18 vbp vbp vdd unit
xd19 vbp vbp vdd unit
xd20 vbp vbp vdd unit
xd21 vbp vbp vdd unit
xd22 vbp vbp vdd unit
xd23 vbp vbp vdd unit
xd24 vbp vbp vdd unit
xd25 vbp vbp vdd unit
xd26 vbp vbp vdd unit
xd27 vbp vbp vdd unit
xd28 vbp vbp vdd unit
xd29 vbp vbp vdd unit
xd30 vbp vbp vdd unit
xd31 vbp vbp vdd unit
xd32 vbp vbp vdd unit

* units under test, each drain held where the bit switch holds it in circuit
xu1 drain1 vbp vdd unit
vdrain1 drain1 0 {vdd-0.6}
xu2 drain2 vbp vdd unit
vdrain2 drain2 0 {vdd-0.6}
xu3 drain3 vbp vdd unit
vdrain3 drain3 0 {vdd-0.6}
xu4 drain4 vbp vdd unit
vdrain4 drain4 0 {vdd-0.6}
xu5 drain5 vbp vdd unit
vdrain5 drain5 0 {vdd-0.6}
xu6 drain6 vbp vdd unit
vdrain6 drain6 0 {vdd-0.6}
xu7 drain7 vbp vdd unit
vdrain7 drain7 0 {vdd-0.6}
xu8 drain8 vbp vdd unit
vdrain8 drain8 0 {vdd-0.6}
xu9 drain9 vbp vdd unit
vdrain9 drain9 0 {vdd-0.6}
xu10 drain10 vbp vdd unit
vdrain10 drain10 0 {vdd-0.6}
xu11 drain11 vbp vdd unit
vdrain11 drain11 0 {vdd-0.6}
xu12 drain12 vbp vdd unit
vdrain12 drain12 0 {vdd-0.6}
xu13 drain13 vbp vdd unit
vdrain13 drain13 0 {vdd-0.6}
xu14 drain14 vbp vdd unit
vdrain14 drain14 0 {vdd-0.6}
xu15 drain15 vbp vdd unit
vdrain15 drain15 0 {vdd-0.6}
xu16 drain16 vbp vdd unit
vdrain16 drain16 0 {vdd-0.6}
xu17 drain17 vbp vdd unit
vdrain17 drain17 0 {vdd-0.6}
xu18 drain18 vbp vdd unit
vdrain18 drain18 0 {vdd-0.6}
xu19 drain19 vbp vdd unit
vdrain19 drain19 0 {vdd-0.6}
xu20 drain20 vbp vdd unit
vdrain20 drain20 0 {vdd-0.6}
xu21 drain21 vbp vdd unit
vdrain21 drain21 0 {vdd-0.6}
xu22 drain22 vbp vdd unit
vdrain22 drain22 0 {vdd-0.6}
xu23 drain23 vbp vdd unit
vdrain23 drain23 0 {vdd-0.6}
xu24 drain24 vbp vdd unit
vdrain24 drain24 0 {vdd-0.6}
xu25 drain25 vbp vdd unit
vdrain25 drain25 0 {vdd-0.6}
xu26 drain26 vbp vdd unit
vdrain26 drain26 0 {vdd-0.6}
xu27 drain27 vbp vdd unit
vdrain27 drain27 0 {vdd-0.6}
xu28 drain28 vbp vdd unit
vdrain28 drain28 0 {vdd-0.6}
xu29 drain29 vbp vdd unit
vdrain29 drain29 0 {vdd-0.6}
xu30 drain30 vbp vdd unit
vdrain30 drain30 0 {vdd-0.6}
xu31 drain31 vbp vdd unit
vdrain31 drain31 0 {vdd-0.6}
xu32 drain32 vbp vdd unit
vdrain32 drain32 0 {vdd-0.6}
xu33 drain33 vbp vdd unit
vdrain33 drain33 0 {vdd-0.6}
xu34 drain34 vbp vdd unit
vdrain34 drain34 0 {vdd-0.6}
xu35 drain35 vbp vdd unit
vdrain35 drain35 0 {vdd-0.6}
xu36 drain36 vbp vdd unit
vdrain36 drain36 0 {vdd-0.6}
xu37 drain37 vbp vdd unit
vdrain37 drain37 0 {vdd-0.6}
xu38 drain38 vbp vdd unit
vdrain38 drain38 0 {vdd-0.6}
xu39 drain39 vbp vdd unit
vdrain39 drain39 0 {vdd-0.6}
xu40 drain40 vbp vdd unit
vdrain40 drain40 0 {vdd-0.6}
xu41 drain41 vbp vdd unit
vdrain41 drain41 0 {vdd-0.6}
xu42 drain42 vbp vdd unit
vdrain42 drain42 0 {vdd-0.6}
xu43 drain43 vbp vdd unit
vdrain43 drain43 0 {vdd-0.6}
xu44 drain44 vbp vdd unit
vdrain44 drain44 0 {vdd-0.6}
xu45 drain45 vbp vdd unit
vdrain45 drain45 0 {vdd-0.6}
xu46 drain46 vbp vdd unit
vdrain46 drain46 0 {vdd-0.6}
xu47 drain47 vbp vdd unit
vdrain47 drain47 0 {vdd-0.6}
xu48 drain48 vbp vdd unit
vdrain48 drain48 0 {vdd-0.6}
xu49 drain49 vbp vdd unit
vdrain49 drain49 0 {vdd-0.6}
xu50 drain50 vbp vdd unit
vdrain50 drain50 0 {vdd-0.6}
xu51 drain51 vbp vdd unit
vdrain51 drain51 0 {vdd-0.6}
xu52 drain52 vbp vdd unit
vdrain52 drain52 0 {vdd-0.6}
xu53 drain53 vbp vdd unit
vdrain53 drain53 0 {vdd-0.6}
xu54 drain54 vbp vdd unit
vdrain54 drain54 0 {vdd-0.6}
xu55 drain55 vbp vdd unit
vdrain55 drain55 0 {vdd-0.6}
xu56 drain56 vbp vdd unit
vdrain56 drain56 0 {vdd-0.6}
xu57 drain57 vbp vdd unit
vdrain57 drain57 0 {vdd-0.6}
xu58 drain58 vbp vdd unit
vdrain58 drain58 0 {vdd-0.6}
xu59 drain59 vbp vdd unit
vdrain59 drain59 0 {vdd-0.6}
xu60 drain60 vbp vdd unit
vdrain60 drain60 0 {vdd-0.6}
xu61 drain61 vbp vdd unit
vdrain61 drain61 0 {vdd-0.6}
xu62 drain62 vbp vdd unit
vdrain62 drain62 0 {vdd-0.6}
xu63 drain63 vbp vdd unit
vdrain63 drain63 0 {vdd-0.6}
xu64 drain64 vbp vdd unit
vdrain64 drain64 0 {vdd-0.6}
xu65 drain65 vbp vdd unit
vdrain65 drain65 0 {vdd-0.6}
xu66 drain66 vbp vdd unit
vdrain66 drain66 0 {vdd-0.6}
xu67 drain67 vbp vdd unit
vdrain67 drain67 0 {vdd-0.6}
xu68 drain68 vbp vdd unit
vdrain68 drain68 0 {vdd-0.6}
xu69 drain69 vbp vdd unit
vdrain69 drain69 0 {vdd-0.6}
xu70 drain70 vbp vdd unit
vdrain70 drain70 0 {vdd-0.6}
xu71 drain71 vbp vdd unit
vdrain71 drain71 0 {vdd-0.6}
xu72 drain72 vbp vdd unit
vdrain72 drain72 0 {vdd-0.6}
xu73 drain73 vbp vdd unit
vdrain73 drain73 0 {vdd-0.6}
xu74 drain74 vbp vdd unit
vdrain74 drain74 0 {vdd-0.6}
xu75 drain75 vbp vdd unit
vdrain75 drain75 0 {vdd-0.6}
xu76 drain76 vbp vdd unit
vdrain76 drain76 0 {vdd-0.6}
xu77 drain77 vbp vdd unit
vdrain77 drain77 0 {vdd-0.6}
xu78 drain78 vbp vdd unit
vdrain78 drain78 0 {vdd-0.6}
xu79 drain79 vbp vdd unit
vdrain79 drain79 0 {vdd-0.6}
xu80 drain80 vbp vdd unit
vdrain80 drain80 0 {vdd-0.6}
xu81 drain81 vbp vdd unit
vdrain81 drain81 0 {vdd-0.6}
xu82 drain82 vbp vdd unit
vdrain82 drain82 0 {vdd-0.6}
xu83 drain83 vbp vdd unit
vdrain83 drain83 0 {vdd-0.6}
xu84 drain84 vbp vdd unit
vdrain84 drain84 0 {vdd-0.6}
xu85 drain85 vbp vdd unit
vdrain85 drain85 0 {vdd-0.6}
xu86 drain86 vbp vdd unit
vdrain86 drain86 0 {vdd-0.6}
xu87 drain87 vbp vdd unit
vdrain87 drain87 0 {vdd-0.6}
xu88 drain88 vbp vdd unit
vdrain88 drain88 0 {vdd-0.6}
xu89 drain89 vbp vdd unit
vdrain89 drain89 0 {vdd-0.6}
xu90 drain90 vbp vdd unit
vdrain90 drain90 0 {vdd-0.6}
xu91 drain91 vbp vdd unit
vdrain91 drain91 0 {vdd-0.6}
xu92 drain92 vbp vdd unit
vdrain92 drain92 0 {vdd-0.6}
xu93 drain93 vbp vdd unit
vdrain93 drain93 0 {vdd-0.6}
xu94 drain94 vbp vdd unit
vdrain94 drain94 0 {vdd-0.6}
xu95 drain95 vbp vdd unit
vdrain95 drain95 0 {vdd-0.6}
xu96 drain96 vbp vdd unit
vdrain96 drain96 0 {vdd-0.6}
xu97 drain97 vbp vdd unit
vdrain97 drain97 0 {vdd-0.6}
xu98 drain98 vbp vdd unit
vdrain98 drain98 0 {vdd-0.6}
xu99 drain99 vbp vdd unit
vdrain99 drain99 0 {vdd-0.6}
xu100 drain100 vbp vdd unit
vdrain100 drain100 0 {vdd-0.6}
xu101 drain101 vbp vdd unit
vdrain101 drain101 0 {vdd-0.6}
xu102 drain102 vbp vdd unit
vdrain102 drain102 0 {vdd-0.6}
xu103 drain103 vbp vdd unit
vdrain103 drain103 0 {vdd-0.6}
xu104 drain104 vbp vdd unit
vdrain104 drain104 0 {vdd-0.6}
xu105 drain105 vbp vdd unit
vdrain105 drain105 0 {vdd-0.6}
xu106 drain106 vbp vdd unit
vdrain106 drain106 0 {vdd-0.6}
xu107 drain107 vbp vdd unit
vdrain107 drain107 0 {vdd-0.6}
xu108 drain108 vbp vdd unit
vdrain108 drain108 0 {vdd-0.6}
xu109 drain109 vbp vdd unit
vdrain109 drain109 0 {vdd-0.6}
xu110 drain110 vbp vdd unit
vdrain110 drain110 0 {vdd-0.6}
xu111 drain111 vbp vdd unit
vdrain111 drain111 0 {vdd-0.6}
xu112 drain112 vbp vdd unit
vdrain112 drain112 0 {vdd-0.6}
xu113 drain113 vbp vdd unit
vdrain113 drain113 0 {vdd-0.6}
xu114 drain114 vbp vdd unit
vdrain114 drain114 0 {vdd-0.6}
xu115 drain115 vbp vdd unit
vdrain115 drain115 0 {vdd-0.6}
xu116 drain116 vbp vdd unit
vdrain116 drain116 0 {vdd-0.6}
xu117 drain117 vbp vdd unit
vdrain117 drain117 0 {vdd-0.6}
xu118 drain118 vbp vdd unit
vdrain118 drain118 0 {vdd-0.6}
xu119 drain119 vbp vdd unit
vdrain119 drain119 0 {vdd-0.6}
xu120 drain120 vbp vdd unit
vdrain120 drain120 0 {vdd-0.6}
xu121 drain121 vbp vdd unit
vdrain121 drain121 0 {vdd-0.6}
xu122 drain122 vbp vdd unit
vdrain122 drain122 0 {vdd-0.6}
xu123 drain123 vbp vdd unit
vdrain123 drain123 0 {vdd-0.6}
xu124 drain124 vbp vdd unit
vdrain124 drain124 0 {vdd-0.6}
xu125 drain125 vbp vdd unit
vdrain125 drain125 0 {vdd-0.6}
xu126 drain126 vbp vdd unit
vdrain126 drain126 0 {vdd-0.6}
xu127 drain127 vbp vdd unit
vdrain127 drain127 0 {vdd-0.6}
xu128 drain128 vbp vdd unit
vdrain128 drain128 0 {vdd-0.6}
xu129 drain129 vbp vdd unit
vdrain129 drain129 0 {vdd-0.6}
xu130 drain130 vbp vdd unit
vdrain130 drain130 0 {vdd-0.6}
xu131 drain131 vbp vdd unit
vdrain131 drain131 0 {vdd-0.6}
xu132 drain132 vbp vdd unit
vdrain132 drain132 0 {vdd-0.6}
xu133 drain133 vbp vdd unit
vdrain133 drain133 0 {vdd-0.6}
xu134 drain134 vbp vdd unit
vdrain134 drain134 0 {vdd-0.6}
xu135 drain135 vbp vdd unit
vdrain135 drain135 0 {vdd-0.6}
xu136 drain136 vbp vdd unit
vdrain136 drain136 0 {vdd-0.6}
xu137 drain137 vbp vdd unit
vdrain137 drain137 0 {vdd-0.6}
xu138 drain138 vbp vdd unit
vdrain138 drain138 0 {vdd-0.6}
xu139 drain139 vbp vdd unit
vdrain139 drain139 0 {vdd-0.6}
xu140 drain140 vbp vdd unit
vdrain140 drain140 0 {vdd-0.6}
xu141 drain141 vbp vdd unit
vdrain141 drain141 0 {vdd-0.6}
xu142 drain142 vbp vdd unit
vdrain142 drain142 0 {vdd-0.6}
xu143 drain143 vbp vdd unit
vdrain143 drain143 0 {vdd-0.6}
xu144 drain144 vbp vdd unit
vdrain144 drain144 0 {vdd-0.6}
xu145 drain145 vbp vdd unit
vdrain145 drain145 0 {vdd-0.6}
xu146 drain146 vbp vdd unit
vdrain146 drain146 0 {vdd-0.6}
xu147 drain147 vbp vdd unit
vdrain147 drain147 0 {vdd-0.6}
xu148 drain148 vbp vdd unit
vdrain148 drain148 0 {vdd-0.6}
xu149 drain149 vbp vdd unit
vdrain149 drain149 0 {vdd-0.6}
xu150 drain150 vbp vdd unit
vdrain150 drain150 0 {vdd-0.6}
xu151 drain151 vbp vdd unit
vdrain151 drain151 0 {vdd-0.6}
xu152 drain152 vbp vdd unit
vdrain152 drain152 0 {vdd-0.6}
xu153 drain153 vbp vdd unit
vdrain153 drain153 0 {vdd-0.6}
xu154 drain154 vbp vdd unit
vdrain154 drain154 0 {vdd-0.6}
xu155 drain155 vbp vdd unit
vdrain155 drain155 0 {vdd-0.6}
xu156 drain156 vbp vdd unit
vdrain156 drain156 0 {vdd-0.6}
xu157 drain157 vbp vdd unit
vdrain157 drain157 0 {vdd-0.6}
xu158 drain158 vbp vdd unit
vdrain158 drain158 0 {vdd-0.6}
xu159 drain159 vbp vdd unit
vdrain159 drain159 0 {vdd-0.6}
xu160 drain160 vbp vdd unit
vdrain160 drain160 0 {vdd-0.6}
xu161 drain161 vbp vdd unit
vdrain161 drain161 0 {vdd-0.6}
xu162 drain162 vbp vdd unit
vdrain162 drain162 0 {vdd-0.6}
xu163 drain163 vbp vdd unit
vdrain163 drain163 0 {vdd-0.6}
xu164 drain164 vbp vdd unit
vdrain164 drain164 0 {vdd-0.6}
xu165 drain165 vbp vdd unit
vdrain165 drain165 0 {vdd-0.6}
xu166 drain166 vbp vdd unit
vdrain166 drain166 0 {vdd-0.6}
xu167 drain167 vbp vdd unit
vdrain167 drain167 0 {vdd-0.6}
xu168 drain168 vbp vdd unit
vdrain168 drain168 0 {vdd-0.6}
xu169 drain169 vbp vdd unit
vdrain169 drain169 0 {vdd-0.6}
xu170 drain170 vbp vdd unit
vdrain170 drain170 0 {vdd-0.6}
xu171 drain171 vbp vdd unit
vdrain171 drain171 0 {vdd-0.6}
xu172 drain172 vbp vdd unit
vdrain172 drain172 0 {vdd-0.6}
xu173 drain173 vbp vdd unit
vdrain173 drain173 0 {vdd-0.6}
xu174 drain174 vbp vdd unit
vdrain174 drain174 0 {vdd-0.6}
xu175 drain175 vbp vdd unit
vdrain175 drain175 0 {vdd-0.6}
xu176 drain176 vbp vdd unit
vdrain176 drain176 0 {vdd-0.6}
xu177 drain177 vbp vdd unit
vdrain177 drain177 0 {vdd-0.6}
xu178 drain178 vbp vdd unit
vdrain178 drain178 0 {vdd-0.6}
xu179 drain179 vbp vdd unit
vdrain179 drain179 0 {vdd-0.6}
xu180 drain180 vbp vdd unit
vdrain180 drain180 0 {vdd-0.6}
xu181 drain181 vbp vdd unit
vdrain181 drain181 0 {vdd-0.6}
xu182 drain182 vbp vdd unit
vdrain182 drain182 0 {vdd-0.6}
xu183 drain183 vbp vdd unit
vdrain183 drain183 0 {vdd-0.6}
xu184 drain184 vbp vdd unit
vdrain184 drain184 0 {vdd-0.6}
xu185 drain185 vbp vdd unit
vdrain185 drain185 0 {vdd-0.6}
xu186 drain186 vbp vdd unit
vdrain186 drain186 0 {vdd-0.6}
xu187 drain187 vbp vdd unit
vdrain187 drain187 0 {vdd-0.6}
xu188 drain188 vbp vdd unit
vdrain188 drain188 0 {vdd-0.6}
xu189 drain189 vbp vdd unit
vdrain189 drain189 0 {vdd-0.6}
xu190 drain190 vbp vdd unit
vdrain190 drain190 0 {vdd-0.6}
xu191 drain191 vbp vdd unit
vdrain191 drain191 0 {vdd-0.6}
xu192 drain192 vbp vdd unit
vdrain192 drain192 0 {vdd-0.6}
xu193 drain193 vbp vdd unit
vdrain193 drain193 0 {vdd-0.6}
xu194 drain194 vbp vdd unit
vdrain194 drain194 0 {vdd-0.6}
xu195 drain195 vbp vdd unit
vdrain195 drain195 0 {vdd-0.6}
xu196 drain196 vbp vdd unit
vdrain196 drain196 0 {vdd-0.6}
xu197 drain197 vbp vdd unit
vdrain197 drain197 0 {vdd-0.6}
xu198 drain198 vbp vdd unit
vdrain198 drain198 0 {vdd-0.6}
xu199 drain199 vbp vdd unit
vdrain199 drain199 0 {vdd-0.6}
xu200 drain200 vbp vdd unit
vdrain200 drain200 0 {vdd-0.6}

.control
set num_threads=1
op
let samples = 200
let current = vector(samples)
let k = 0
while k < samples
  let index = k + 1
  set source = vdrain$&index
  let current[k] = i($source)
  let k = k + 1
end
let average = mean(current)
let sigma = sqrt(mean((current - average)^2) * samples / (samples - 1))
let spread = sigma / average
let average_na = average * 1e9
let spread_pct = spread * 100
echo "unit_samples = $&samples"
echo "unit_mean_na = $&average_na"
echo "unit_sigma_pct = $&spread_pct"
echo "vbp_v = $&v(vbp)"
.endc
.end
