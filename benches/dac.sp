rx_channel offset sink, Iphoff of each code 0000 to 1111 from a short Iph sweep about its estimate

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

* offset code X0 X1 X2 X3, set for each code below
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
* reference output at code 0000 and Iph = 0, and the dc gain up to Iph = 10 uA
dc iph 0 10u 10u
set reference = $curplot

* A vector made by let belongs to the plot of the last analysis and is not found after the
* next one, so the values that later analyses use are kept in the const plot.
setplot const
let iout_ref = {$reference}.i(vout)[0]
let dc_gain = ({$reference}.i(vout)[1] - {$reference}.i(vout)[0]) / 10u
let high = {$reference}.v(vdd)[0]
print iout_ref
print dc_gain

set wr_singlescale
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot const
  let level = high * ($code - 2 * floor($code / 2))
  alter vx0 dc = level
  let level = high * (floor($code / 2) - 2 * floor($code / 4))
  alter vx1 dc = level
  let level = high * (floor($code / 4) - 2 * floor($code / 8))
  alter vx2 dc = level
  let level = high * floor($code / 8)
  alter vx3 dc = level

  * estimate from one op at the nominal Iph and the dc gain, so that Iph stays near Iphoff
  * and Ipheff inside its operating range
  let nominal = $code * 25u
  alter iph dc = nominal
  op
  set coded = $curplot
  setplot const
  let estimate = nominal - ({$coded}.i(vout) - iout_ref) / dc_gain
  let start = estimate - 4u
  let stop = estimate + 4u

  * Iph from 4 uA below the estimate to 4 uA above it, 5 points. At tt the estimate lands within
  * 10 nA of the crossing, and a sweep that misses it fails in benches/dac.py. $&start keeps
  * six digits, which only places the sweep, because dac.txt holds the Iph of every point.
  * The first code starts the file afresh and the others are appended to it.
  dc iph $&start $&stop 2u
  let iout = i(vout)
  let code = 0 * iout + $code
  if $code = 0
    unset appendwrite
  else
    set appendwrite
  end
  wrdata dac.txt iout code
end
.endc

.end
