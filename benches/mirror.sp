mirror_1x4 current ratio with matched and offset drains

* reference into the diode side
Vdd vdd 0 {vdd}
Iin vdd in 10u
Vin in in_port 0

* OUT copies V(IN), plus an offset for ratio_offset
Ecopy copy 0 in 0 1
Voffset drain copy 0
Vout drain out_port 0

Xdut in_port out_port 0 mirror_1x4

.control
foreach unit 10u 50u
  alter iin dc = $unit
  alter voffset dc = 0
  op
  let iin = i(vin)
  let iout = i(vout)
  let ratio = iout / iin
  print iin iout ratio
  alter voffset dc = 0.4
  op
  let ratio_offset = i(vout) / i(vin)
  print ratio_offset
end
.endc

.end
