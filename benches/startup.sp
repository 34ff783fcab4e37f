rx_channel start-up from a dead supply at offset code 0110

* op takes each source's dc value, the full supply, and the transient starts from the PWL's value
* at t = 0. ngspice prints "dc value used for op" before the transient as well, but its initial
* solution in the run log holds vdd at 0, and vdd_start below reads 0.
.param ramp = 1u
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Iref vdd iref_port dc 25u pwl(0 0 {ramp} 25u)

* photocurrent at Iphoff of code 0110 beside the diode capacitance, present from t = 0
Iph 0 iph_port 150u
Vin iph_port in_port 0
Cdiode in_port 0 1p

* 100 ohm load to VDD, read through Vout
Rload vdd load 100
Vout load out_port 0
Cload out_port 0 1p

* offset code 0110, driven from the same supply
Vx0 x0 0 0
Vx1 x1 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vx2 x2 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vx3 x3 0 0

* CapBank code 000 (CAPBANK_CODE in channel/rx_channel.py)
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0

Xdut vdd 0 in_port out_port iref_port x0 x1 x2 x3 c0 c1 c2 rx_channel

.control
* operating point at the full supply
op
let vdd_op = v(vdd)
let in_dc = v(in_port)
print vdd_op
print in_dc

* power-up, 5000 steps of at most 2 ns
tran 2n 10u 0 2n
let vdd_start = v(vdd)[0]
let in_start = v(in_port)[0]
let last = length(time) - 1
let vdd_end = v(vdd)[last]
let in_end = v(in_port)[last]
print vdd_start
print in_start
print vdd_end
print in_end

* written into the run folder for benches/startup.py
set wr_singlescale
wrdata startup.txt v(in_port)
.endc

.end
