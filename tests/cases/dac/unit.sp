rx_channel offset unit from the output change between codes 0000 and 0001 at Iph = 0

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

* offset code X0 X1 X2 X3, 0000 until X0 is raised below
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
* dc gain at code 0000 from Iph = -5 uA to +5 uA, and the output at Iph = 0
alter iph dc = -5u
op
set below = $curplot
alter iph dc = 5u
op
set above = $curplot
alter iph dc = 0
op
set zero = $curplot

* values that later analyses use are kept in the const plot, as in benches/dac.sp
setplot const
let dc_gain = ({$above}.i(vout) - {$below}.i(vout)) / 10u
let iout_0000 = {$zero}.i(vout)
let high = {$zero}.v(vdd)

* code 0001 at the same Iph
alter vx0 dc = high
op
set coded = $curplot
setplot const
let iout_0001 = {$coded}.i(vout)

print dc_gain
print iout_0000
print iout_0001
.endc

.end
