bandgap VDD ramp

* supplies and the power-up code 1000
* VDD holds 3.3 V for 50 us, falls to 2.6 V in 1 ms, holds 50 us and rises back in 1 ms. The dc
* value serves only the operating points after the ramp; the transient starts from the PWL value at 0 s.
vdd vdd 0 dc 3.3 pwl(0 3.3 50u 3.3 1.05m 2.6 1.1m 2.6 2.1m 3.3 2.15m 3.3)
* Tie the set bit to VDD through a zero source, so that it follows the ramp as a logic level would.
vt3 t3 vdd 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* solver options
* Integrate by Gear. The cell has no compensation yet, and its loop oscillates under either method at
* short steps. Gear's 1 us steps damp that oscillation, so this VREF is that of the working point, not
* that of the running cell, and the run serves for the ramp's cost; once the compensation is in, drop
* method=gear.
.option klu reltol=1e-4 method=gear

* device under test
xdut vdd 0 vref t3 t2 t1 t0 bandgap

.control
set num_threads=1

* Cap the step at 1 us, 0.7 mV of VDD on either slope, so that a trip can be placed to 1 mV.
tran 1u 2.15m 0 1u
rusage all

* starting point
meas tran c1_start find v(xdut.c1) at=0
meas tran c2_start find v(xdut.c2) at=0
meas tran vref_start find v(vref) at=0
let start_apart_mv = abs(c1_start - c2_start) * 1000
print start_apart_mv

* levels at 3.3 V, 2.6 V and 3.3 V again
meas tran vref_before find v(vref) at=45u
meas tran c1_before find v(xdut.c1) at=45u
meas tran c2_before find v(xdut.c2) at=45u
meas tran vref_low find v(vref) at=1.095m
meas tran c1_low find v(xdut.c1) at=1.095m
meas tran c2_low find v(xdut.c2) at=1.095m
meas tran vref_after find v(vref) at=2.15m
meas tran c1_after find v(xdut.c1) at=2.15m
meas tran c2_after find v(xdut.c2) at=2.15m
meas tran vref_min_v min v(vref) from=50u to=2.1m
meas tran vref_max_v max v(vref) from=50u to=2.1m

* VREF on both slopes
meas tran vref_fall_3v1 find v(vref) when v(vdd)=3.1 fall=1
meas tran vref_fall_2v9 find v(vref) when v(vdd)=2.9 fall=1
meas tran vref_fall_2v7 find v(vref) when v(vdd)=2.7 fall=1
meas tran vref_rise_2v7 find v(vref) when v(vdd)=2.7 rise=1
meas tran vref_rise_2v9 find v(vref) when v(vdd)=2.9 rise=1
meas tran vref_rise_3v1 find v(vref) when v(vdd)=3.1 rise=1

* keep the slope readings
set fall_3v1 = "$&vref_fall_3v1"
set fall_2v9 = "$&vref_fall_2v9"
set fall_2v7 = "$&vref_fall_2v7"
set rise_3v1 = "$&vref_rise_3v1"
set rise_2v9 = "$&vref_rise_2v9"
set rise_2v7 = "$&vref_rise_2v7"

* operating point at 3.1 V
alter vdd dc = 3.1
op
let dc_vref_3v1 = v(vref)
let dc_c1_3v1 = v(xdut.c1)
let dc_c2_3v1 = v(xdut.c2)
let dc_apart_3v1_mv = abs(v(xdut.c1) - v(xdut.c2)) * 1000
let lag_fall_3v1_mv = ($fall_3v1 - v(vref)) * 1000
let lag_rise_3v1_mv = ($rise_3v1 - v(vref)) * 1000
print dc_vref_3v1 dc_c1_3v1 dc_c2_3v1 dc_apart_3v1_mv lag_fall_3v1_mv lag_rise_3v1_mv

* operating point at 2.9 V
alter vdd dc = 2.9
op
let dc_vref_2v9 = v(vref)
let dc_c1_2v9 = v(xdut.c1)
let dc_c2_2v9 = v(xdut.c2)
let dc_apart_2v9_mv = abs(v(xdut.c1) - v(xdut.c2)) * 1000
let lag_fall_2v9_mv = ($fall_2v9 - v(vref)) * 1000
let lag_rise_2v9_mv = ($rise_2v9 - v(vref)) * 1000
print dc_vref_2v9 dc_c1_2v9 dc_c2_2v9 dc_apart_2v9_mv lag_fall_2v9_mv lag_rise_2v9_mv

* operating point at 2.7 V
alter vdd dc = 2.7
op
let dc_vref_2v7 = v(vref)
let dc_c1_2v7 = v(xdut.c1)
let dc_c2_2v7 = v(xdut.c2)
let dc_apart_2v7_mv = abs(v(xdut.c1) - v(xdut.c2)) * 1000
let lag_fall_2v7_mv = ($fall_2v7 - v(vref)) * 1000
let lag_rise_2v7_mv = ($rise_2v7 - v(vref)) * 1000
print dc_vref_2v7 dc_c1_2v7 dc_c2_2v7 dc_apart_2v7_mv lag_fall_2v7_mv lag_rise_2v7_mv

.endc
.end
