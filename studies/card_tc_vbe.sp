VBE shift from the card's resistor coefficient
* The card gives res_xhigh_po tc1 = -1.47e-3 - 5e-7 * 2000 and tc2 = 2.7e-6 about 25 °C,
* which ngspice drops. A PTAT current set by such a resistor scales as r(27) / r(T).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* device under test, diode-connected unit
xq c c 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00
ibias 0 c 1u
.control
set num_threads=1
let tc1 = -2.47e-3
let tc2 = 2.7e-6
foreach t -40 27 125
  option temp=$t
  * current at the card's resistance, relative to 1 uA at 27 °C
  let dt = $t - 25
  let ratio = (1 + tc1 * 2 + tc2 * 4) / (1 + tc1 * dt + tc2 * dt * dt)
  set ratio_value = "$&ratio"
  alter ibias dc = 1u
  op
  let vflat = v(c)
  set vbe_flat = "$&vflat"
  alter ibias dc = $ratio_value * 1u
  op
  let shift_mv = (v(c) - $vbe_flat) * 1000
  echo "temp = $t ratio = $ratio_value vbe_flat = $vbe_flat"
  print shift_mv
end
.endc
.end
