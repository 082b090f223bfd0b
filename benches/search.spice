* held-VPK search shared by the window benches
* needs fclk, k_upper, k_lower and overdrive (0 or 1) from the deck

* CLK as a fraction of the logic rail, low first and rising at half a period
.param tedge = 1n
Vclock clock 0 PULSE(0 1 {0.5/fclk - tedge/2} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})

* ngspice can step over the far corner of a short edge just after a breakpoint. This source's corners fall on the
* ends of each CLK edge, so that both are simulated and the strobe instant is exact.
Vclock_corner clock_corner 0 PULSE(0 1 {0.5/fclk + tedge/2} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})

* schedule in CLK periods; a run ends early once both ramps have tripped
.param wake = 18
.param decisions = 8
.param span = 256m
* the ramp reaches 0.25 mV past each end of the bracket, because the latch held its last decision against at least
* 0.6 mV at its input (some 30 uV at VPK) on the schematic, and a trip point by the bracket's edge was missed
.param steps = 30
.param step = 50u
.param tread = 250n
.param slots = {decisions + steps + 1 + 15*overdrive}
.param tstop = {(wake + 2*slots + 0.5)/fclk}

.subckt search VPK VREF UP DOWN VCCD VSS MARK THU THL DONE
.param final = {span*pow(2, -decisions)}
.param margin = {(steps*step - final)/2}
.param finish = {decisions + steps}
.param twin = {0.02/fclk}
.param tslope = 10p
.param charge = {1n/(twin + tslope)}

* overdrive sequence: each level below, above and below the trip point
.func level(o) {o < 0.5 ? 1m : o < 1.5 ? 2m : o < 2.5 ? 5m : o < 3.5 ? 10m : 50m}
.func beyond(q) {q < -0.5 ? step/2 : (q - 3*floor(q/3) > 0.5 && q - 3*floor(q/3) < 1.5 ? 1 : -1)*level(floor(q/3))}

* j counts the reads of one comparator, d is its outward sign (1 upper, -1 lower) and f its flag
.func ended(j, f) {f > 0.5 && j > decisions - 0.5 && j < finish + 0.5}
.func move(j, f, d) {j < decisions - 1.5 ? d*(1 - 2*f)*span*pow(2, -(j + 2))
+ : j < decisions - 0.5 ? -d*(margin + f*final)
+ : j < finish - 0.5 ? d*(1 - f)*step
+ : j < slots - 1.5 ? d*(beyond(j - finish) - beyond(j - finish - 1))
+ : 0}
.func role(j) {j < decisions - 0.5 ? 1 : j < finish + 0.5 ? 2 : j < slots - 0.5 ? 3 : 0}

* read index of both comparators: the upper's reads come first, and a tripped ramp read skips the rest of its ramp
.func following(j, upper, lower) {j < slots - 0.5 ? (ended(j, upper) ? finish + 1 : j + 1)
+ : j < 2*slots - 0.5 ? (ended(j - slots, lower) ? slots + finish + 1 : j + 1) : j}

Bupper_flag upper_flag 0 V = v(DOWN, VSS) > 0.5*v(VCCD, VSS)
Blower_flag lower_flag 0 V = v(UP, VSS) > 0.5*v(VCCD, VSS)

* two windows a period after the wake-up count: VPK moves in the first and the read index advances in the second
Vwindow window 0 PULSE(0 1 {(wake + 0.5)/fclk + tread} {tslope} {tslope} {twin} {1/fclk})

* ngspice takes a backward-Euler step after each breakpoint, which integrates a ramp short. The window's 10 ps edges
* keep that error far below a microvolt, and a corner source keeps their far corners, as for CLK.
Vwindow_corner window_corner 0 PULSE(0 1 {(wake + 0.5)/fclk + tread + tslope} {tslope} {tslope} {twin} {1/fclk})
Vcount count_level 0 PULSE(0 1 {(wake + 0.5)/fclk + tread + 1.5*twin} {tedge} {tedge} {twin} {1/fclk})

* index register
Bindex index 0 V = v(q0) + 2*v(q1) + 4*v(q2) + 8*v(q3) + 16*v(q4) + 32*v(q5) + 64*v(q6)
Bnext next 0 V = following(floor(v(index) + 0.5), v(upper_flag), v(lower_flag))
Bd0 d0_level 0 V = floor(v(next)) - 2*floor(v(next)/2)
Bd1 d1_level 0 V = floor(v(next)/2) - 2*floor(v(next)/4)
Bd2 d2_level 0 V = floor(v(next)/4) - 2*floor(v(next)/8)
Bd3 d3_level 0 V = floor(v(next)/8) - 2*floor(v(next)/16)
Bd4 d4_level 0 V = floor(v(next)/16) - 2*floor(v(next)/32)
Bd5 d5_level 0 V = floor(v(next)/32) - 2*floor(v(next)/64)
Bd6 d6_level 0 V = floor(v(next)/64) - 2*floor(v(next)/128)
Aregister_in [count_level d0_level d1_level d2_level d3_level d4_level d5_level d6_level]
+ [count d0 d1 d2 d3 d4 d5 d6] sense
Abit0 d0 count NULL NULL bit0 NULL flop
Abit1 d1 count NULL NULL bit1 NULL flop
Abit2 d2 count NULL NULL bit2 NULL flop
Abit3 d3 count NULL NULL bit3 NULL flop
Abit4 d4 count NULL NULL bit4 NULL flop
Abit5 d5 count NULL NULL bit5 NULL flop
Abit6 d6 count NULL NULL bit6 NULL flop
Aregister_out [bit0 bit1 bit2 bit3 bit4 bit5 bit6] [q0 q1 q2 q3 q4 q5 q6] level
.model sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-10 t_fall=1e-10)

* each step of VPK is the charge of one window on an ideal capacitor; the hand-over to the lower comparator blends
* VPK across the window of the upper's final read
Bupper 0 held_upper I = charge*v(window)*(v(index) < slots - 0.5
+ ? move(ended(v(index), v(upper_flag)) ? finish : v(index), v(upper_flag), 1) : 0)
Blower 0 held_lower I = charge*v(window)*(v(index) > slots - 0.5
+ ? move(ended(v(index) - slots, v(lower_flag)) ? finish : v(index) - slots, v(lower_flag), -1) : 0)
Bselect 0 select I = charge*v(window)*(v(index) < slots - 0.5
+ && (v(index) > slots - 1.5 || (overdrive < 0.5 && ended(v(index), v(upper_flag)))))
Chold_upper held_upper 0 1n
Chold_lower held_lower 0 1n
Cselect select 0 1n
Rhold_upper held_upper 0 1e15
Rhold_lower held_lower 0 1e15
Rselect select 0 1e15

Bthu THU VSS V = (1 + k_upper)*v(VREF, VSS)
Bthl THL VSS V = (1 + k_lower)*v(VREF, VSS)
BVPK VPK VSS V = (1 - v(select))*(v(THU, VSS) + v(held_upper)) + v(select)*(v(THL, VSS) + v(held_lower))
BMARK MARK VSS V = v(window)*(v(index) < slots - 0.5 ? role(v(index))
+ : role(v(index) - slots) > 0.5 ? 3 + role(v(index) - slots) : 0)
BDONE DONE VSS V = v(index) > 2*slots - 0.5
.ends search
