rx_channel current gain and bandwidth at offset code 0110

Vdd vdd 0 {vdd}
Iref vdd iref_port 25u

* photocurrent into IN beside the diode capacitance
Iph 0 iph_port dc 150u ac 1
Vin iph_port in_port 0
Cdiode in_port 0 1p

* 100 ohm load to VDD, read through Vout
Rload vdd load 100
Vout load out_port 0
Cload out_port 0 1p

* offset code 0110
Vx0 x0 0 0
Vx1 x1 0 {vdd}
Vx2 x2 0 {vdd}
Vx3 x3 0 0

* CapBank code 000 (CAPBANK_CODE in channel/rx_channel.py)
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0

Xdut vdd 0 in_port out_port iref_port x0 x1 x2 x3 c0 c1 c2 rx_channel

.control
set supply = $&@vdd[dc]

* dc gain at code 0110 from two operating points 1 uA apart
* Both points sit in one dc sweep, because a value carried from one plot to the next keeps only six digits.
dc iph 150u 151u 1u
let dc_gain = (i(vout)[1] - i(vout)[0]) / 1u
set dc_gain = $&dc_gain
set iout_6 = $&i(vout)[0]

* Iphoff from the output at code 0000 and the same Iph
alter iph dc = 150u
alter vx1 dc = 0
alter vx2 dc = 0
op
let iphoff_ua = (i(vout) - $iout_6) / $dc_gain / 1u
print iphoff_ua
set iphoff_ua = $&iphoff_ua
alter vx1 dc = $supply
alter vx2 dc = $supply

* response at Ipheff -150, 0 and +150 uA, each relative to its value at 1 MHz
set bw_mhz = 1e6
foreach ipheff_ua -150 0 150
  alter iph dc = ($iphoff_ua + $ipheff_ua) * 1u
  ac dec 40 100k 3g
  let response = mag(i(vout) / i(vin))
  meas ac gain_1mhz find response at=1e6
  let level_3db = gain_1mhz / sqrt(2)
  meas ac f3db_hz when response = $&level_3db fall=1
  let f3db_mhz = f3db_hz / 1e6
  if f3db_mhz < $bw_mhz
    set bw_mhz = $&f3db_mhz
  end
  if $ipheff_ua = 0
    set gain = $&gain_1mhz
  end
end

echo gain = $gain
echo bw_mhz = $bw_mhz
.endc

.end
