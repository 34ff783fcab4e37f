rx_channel transfer over Ipheff -150 to +150 uA at offset code 0110, for the INL of every 120 uA window

Vdd vdd 0 {vdd}
Iref vdd iref_port 25u

* photocurrent into IN beside the diode capacitance, read through Vin
Iph 0 iph_port 0
Vin iph_port in_port 0
Cdiode in_port 0 1p

* 100 ohm load to VDD, read through Vout
Rload vdd load 100
Vout load out_port 0
Cload out_port 0 1p

* offset code X0 X1 X2 X3, 0000 until X1 and X2 are raised below
Vx0 x0 0 0
Vx1 x1 0 0
Vx2 x2 0 0
Vx3 x3 0 0

* CapBank code 000 (CAPBANK_CODE in channel/rx_channel.py)
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0

Xdut vdd 0 in_port out_port iref_port x0 x1 x2 x3 c0 c1 c2 rx_channel

.control
* dc gain and output at code 0000 from two points 10 uA apart
dc iph 0 10u 10u
set reference = $curplot

* values that later analyses use are kept in the const plot, as in benches/dac.sp
setplot const
let iout_0000 = {$reference}.i(vout)[0]
let dc_gain = ({$reference}.i(vout)[1] - {$reference}.i(vout)[0]) / 10u
let high = {$reference}.v(vdd)[0]

* Iphoff at code 0110 from the output at the nominal Iph, by superposition as in benches/step.sp
alter vx1 dc = high
alter vx2 dc = high
let nominal = 150u
alter iph dc = nominal
op
set coded = $curplot
setplot const
let iphoff_ua = (nominal - ({$coded}.i(vout) - iout_0000) / dc_gain) / 1u
print iphoff_ua

* Iph from Ipheff -150 uA in 2 uA steps, 151 points
* The stop lies half a step past +150 uA, so that the six digits that $&stop keeps cannot drop the
* last point. inl.txt holds the Iph of every point, and benches/inl.py takes Ipheff from iphoff_ua.
let start = (iphoff_ua - 150) * 1u
let stop = (iphoff_ua + 151) * 1u
dc iph $&start $&stop 2u
let iout = i(vout)
set wr_singlescale
wrdata inl.txt iout
.endc

.end
