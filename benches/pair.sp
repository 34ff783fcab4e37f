rx_channel gain mismatch between two channels at offset code 0110

Vdd vdd 0 {vdd}

* offset code 0110, the same for both channels
Vx0 x0 0 0
Vx1 x1 0 {vdd}
Vx2 x2 0 {vdd}
Vx3 x3 0 0

* CapBank code 000 (CAPBANK_CODE in channel/rx_channel.py)
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0

* channel 1, photocurrent into IN beside the diode capacitance, load read through Vout1
Iref1 vdd iref1 25u
Iph1 0 in1 dc 150u
Cdiode1 in1 0 1p
Rload1 vdd load1 100
Vout1 load1 out1 0
Cload1 out1 0 1p
Xchannel1 vdd 0 in1 out1 iref1 x0 x1 x2 x3 c0 c1 c2 rx_channel

* channel 2, driven and loaded as channel 1
Iref2 vdd iref2 25u
Iph2 0 in2 dc 150u
Cdiode2 in2 0 1p
Rload2 vdd load2 100
Vout2 load2 out2 0
Cload2 out2 0 1p
Xchannel2 vdd 0 in2 out2 iref2 x0 x1 x2 x3 c0 c1 c2 rx_channel

* Operating points are solved to a relative tolerance of 1e-5, because at the default of
* 1e-3 two equal channels on the nominal models read gains 2e-6 A/A apart.
.options reltol=1e-5

.control
* The channels share no node but the supply and ground, so every op sets both at once.
* A vector made by let belongs to the plot of the last op and is not found after the
* next one, so the values that later runs use are kept in the const plot.

* dc gain at code 0110 from Iph = 150 and 151 uA
op
set low = $curplot
alter iph1 dc = 151u
alter iph2 dc = 151u
op
set high = $curplot

* output at code 0000 and Iph = 150 uA
alter iph1 dc = 150u
alter iph2 dc = 150u
alter vx1 dc = 0
alter vx2 dc = 0
op
set cleared = $curplot

* Iphoff of each channel at code 0110
setplot const
let supply = {$low}.v(vdd)
alter vx1 dc = supply
alter vx2 dc = supply
foreach channel 1 2
  let step_gain$channel = ({$high}.i(vout$channel) - {$low}.i(vout$channel)) / 1u
  let iphoff$channel = ({$cleared}.i(vout$channel) - {$low}.i(vout$channel)) / step_gain$channel
  let iphoff{$channel}_ua = iphoff$channel / 1u
  print iphoff{$channel}_ua
end

* output at Ipheff -60 and +60 uA, each channel about its own Iphoff
foreach ipheff -60 60
  setplot const
  let current1 = iphoff1 + $ipheff * 1u
  let current2 = iphoff2 + $ipheff * 1u
  alter iph1 dc = current1
  alter iph2 dc = current2
  op
  if $ipheff < 0
    set below = $curplot
  else
    set above = $curplot
  end
end

setplot const
foreach channel 1 2
  let gain$channel = ({$above}.i(vout$channel) - {$below}.i(vout$channel)) / 120u
  print gain$channel
end
.endc

.end
