rx_channel full-range step at an offset code, 0110 unless a row sets code

Vdd vdd 0 {vdd}
Iref vdd iref_port 25u

* photocurrent into IN beside the diode capacitance, read through Vin
* The diode capacitance is 1.0 pF unless a study sets cdiode (0.8 to 1.2 pF in the specification).
.param cdiode = 1p
Iph 0 iph_port dc 150u pulse(150u 150u 5n 0.1n 0.1n 44.9n 200n)
Vin iph_port in_port 0
Cdiode in_port 0 {cdiode}

* 100 ohm load to VDD, read through Vout
Rload vdd load 100
Vout load out_port 0
Cload out_port 0 1p

* offset code X0 X1 X2 X3, 0110 by default
.param code = 6
Vx0 x0 0 {vdd * (code - 2 * floor(code / 2))}
Vx1 x1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vx2 x2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vx3 x3 0 {vdd * floor(code / 8)}

* CapBank code C0 C1 C2 as capbank = C0 + 2 C1 + 4 C2, by default 000 (CAPBANK_CODE in channel/rx_channel.py)
.param capbank = 0
Vc0 c0 0 {vdd * (capbank - 2 * floor(capbank / 2))}
Vc1 c1 0 {vdd * (floor(capbank / 2) - 2 * floor(capbank / 4))}
Vc2 c2 0 {vdd * floor(capbank / 4)}

Xdut vdd 0 in_port out_port iref_port x0 x1 x2 x3 c0 c1 c2 rx_channel

.control
set supply = $&@vdd[dc]

* dc gain and output at code 0000 from two points 10 uA apart
* Both points sit in one dc sweep, because a value carried from one plot to the next keeps only six digits.
set x0 = $&@vx0[dc]
set x1 = $&@vx1[dc]
set x2 = $&@vx2[dc]
set x3 = $&@vx3[dc]
alter vx0 dc = 0
alter vx1 dc = 0
alter vx2 dc = 0
alter vx3 dc = 0
dc iph 0 10u 10u
let dc_gain = (i(vout)[1] - i(vout)[0]) / 10u
set dc_gain = $&dc_gain
set iout_0 = $&i(vout)[0]

* Iphoff from the output at the code with Iph at its nominal value, by superposition
alter vx0 dc = $x0
alter vx1 dc = $x1
alter vx2 dc = $x2
alter vx3 dc = $x3
let nominal = 25u * ($x0 + 2 * $x1 + 4 * $x2 + 8 * $x3) / $supply
set nominal = $&nominal
alter iph dc = $nominal
op
let iphoff_ua = ($nominal - (i(vout) - $iout_0) / $dc_gain) / 1u
print iphoff_ua
set iphoff_ua = $&iphoff_ua

* Ipheff -150 uA for 5 ns, +150 uA for 45 ns, then -150 uA for 45 ns
* The transient starts at the operating point of the low level, so the first phase only holds it.
* Each edge has the 15 ns limit and 30 ns more, because a tail of up to 0.08 % of the level with a time
* constant near 10 ns follows the edge, and settle.py takes the end value from the last 2 ns.
* A 50 ps step read settle_ns within 0.03 ns of a 10 ps step, at ss, 100 C, 1.2 V, code 1111
* and at tt, 20 C, 1.2 V, code 0110.
* tests/test_step_short.py holds this form to the long one in tests/cases/step/long.sp.
let low = ($iphoff_ua - 150) * 1u
let high = ($iphoff_ua + 150) * 1u
set low = $&low
set high = $&high
alter @iph[pulse] = [ $low $high 5n 0.1n 0.1n 44.9n 200n ]
tran 50p 95n

* written into the run folder for benches/settle.py
let iout = i(vout)
let iin = i(vin)
set wr_singlescale
wrdata step.txt iout iin
.endc

.end
