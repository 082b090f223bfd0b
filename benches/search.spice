* held-VPK search shared by the window benches
* needs fclk, k_upper, k_lower and overdrive (0 or 1) from the deck

* CLK as a fraction of the logic rail, low first and rising at half a period
.param tedge = 1n
Vclock clock 0 PULSE(0 1 {0.5/fclk - tedge/2} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})

* ngspice can step over the far corner of a short edge just after a breakpoint. This source's corners fall on the
* ends of each CLK edge, so that both are simulated and the strobe instant is exact.
Vclock_corner clock_corner 0 PULSE(0 1 {0.5/fclk + tedge/2} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})

* schedule in CLK periods; a run ends early once both ramps have tripped
.param wake = 8
.param decisions = 4
.param span = 16m
* the ramp reaches 0.25 mV past each end of the bracket, because the latch held its last decision against at least
* 0.6 mV at its input (some 30 uV at VPK) on the schematic, and a trip point by the bracket's edge was missed
.param steps = 30
.param step = 50u
.param returns = {10*overdrive}
* the overdrive bench approaches each trip point from both sides, each approach after two reads 20 mV on the other
* side, and reports the centre; the other benches take the outward ramp alone
.param away = {2*overdrive}
.param far = 20m
.param tread = 250n
.param slots = {decisions + away + steps + 1 + away + returns + 15*overdrive}
.param tstop = {(wake + 2*slots + 0.5)/fclk}

.subckt search VPK VREF UP DOWN VCCD VSS MARK THU THL DONE
.param final = {span*pow(2, -decisions)}
.param margin = {(steps*step - final)/2}
.param first = {decisions + away}
.param finish = {first + steps}
.param home = {finish + away}
.param back = {home + returns}
.param twin = {0.02/fclk}
.param tslope = 10p
.param charge = {1n/(twin + tslope)}
.param tfollow = {twin/20}

* overdrive sequence: each level below, above and below the trip point
.func level(o) {o < 0.5 ? 1m : o < 1.5 ? 2m : o < 2.5 ? 5m : o < 3.5 ? 10m : 50m}
.func beyond(q) {(q - 3*floor(q/3) > 0.5 && q - 3*floor(q/3) < 1.5 ? 1 : -1)*level(floor(q/3))}

* j counts the reads of one comparator, d is its outward sign (1 upper, -1 lower) and f its flag; the return ramp
* starts one step inside the first high sample of the outward ramp, and once its flag falls VPK moves to each
* overdrive level beyond the centre of the outward and return trip points
.func ended(j, f) {f > 0.5 && j > first - 0.5 && j < finish + 0.5}
.func fell(j, f) {f < 0.5 && j > home + 0.5 && j < back + 0.5}
.func move(j, f, d) {j < decisions - 1.5 ? d*(1 - 2*f)*span*pow(2, -(j + 2))
+ : j < decisions - 0.5 ? -d*(margin + f*final + far*overdrive)
+ : j < first - 1.5 ? 0
+ : j < first - 0.5 ? d*far
+ : j < finish - 0.5 && f < 0.5 ? d*step
+ : j < finish + 0.5 ? d*far*overdrive
+ : j < home - 0.5 ? 0
+ : j < home + 0.5 ? -d*(far + step)
+ : j < back - 0.5 && f > 0.5 ? -d*step
+ : j < back + 0.5 ? d*(beyond(0) + (j - home)*step/2)
+ : j < slots - 1.5 ? d*(beyond(j - back) - beyond(j - back - 1))
+ : 0}
.func role(j, lower) {j < decisions - 0.5 ? 1 + 3*lower : j < first - 0.5 ? 9 + lower
+ : j < finish + 0.5 ? 2 + 3*lower : j < home + 0.5 ? 9 + lower
+ : j < back + 0.5 ? 7 + lower : j < slots - 0.5 ? 3 + 3*lower : 0}

* read index of both comparators: the upper's reads come first, a tripped ramp read skips the rest of its ramp and
* a return read with the flag low skips the rest of the return ramp
* ngspice reports no such function for a call straight after a '?', so such calls are in parentheses
.func advance(j, f) {ended(j, f) ? finish + 1 : fell(j, f) ? back + 1 : j + 1}
.func following(j, upper, lower) {j < slots - 0.5 ? (advance(j, upper))
+ : j < 2*slots - 0.5 ? slots + advance(j - slots, lower) : j}

Bupper_flag upper_flag 0 V = v(DOWN, VSS) > 0.5*v(VCCD, VSS)
Blower_flag lower_flag 0 V = v(UP, VSS) > 0.5*v(VCCD, VSS)

* three windows a period after the wake-up count: VPK moves in the first, the register's master takes the next
* index in the second and its slave takes the master's value in the third
Vwindow window 0 PULSE(0 1 {(wake + 0.5)/fclk + tread} {tslope} {tslope} {twin} {1/fclk})
Vcount count 0 PULSE(0 1 {(wake + 0.5)/fclk + tread + 1.5*twin} {tedge} {tedge} {twin} {1/fclk})
Vcopy copy 0 PULSE(0 1 {(wake + 0.5)/fclk + tread + 3*twin} {tedge} {tedge} {twin} {1/fclk})

* ngspice takes a backward-Euler step after each breakpoint, which integrates a ramp short. The window's 10 ps edges
* keep that error far below a microvolt, and corner sources keep the far corners of all three windows, as for CLK.
Vwindow_corner window_corner 0 PULSE(0 1 {(wake + 0.5)/fclk + tread + tslope} {tslope} {tslope} {twin} {1/fclk})
Vcount_corner count_corner 0 PULSE(0 1 {(wake + 0.5)/fclk + tread + 1.5*twin + tedge} {tedge} {tedge} {twin}
+ {1/fclk})
Vcopy_corner copy_corner 0 PULSE(0 1 {(wake + 0.5)/fclk + tread + 3*twin + tedge} {tedge} {tedge} {twin} {1/fclk})

* index register, one volt a read; each stage settles in tfollow, a twentieth of its window, and the rounded slave
* never changes while VPK moves
Bindex index 0 V = floor(v(slave) + 0.5)
Bnext next 0 V = following(v(index), v(upper_flag), v(lower_flag))
Bmaster 0 master I = 1n/tfollow*v(count)*(v(next) - v(master))
Bslave 0 slave I = 1n/tfollow*v(copy)*(v(master) - v(slave))
Cmaster master 0 1n
Cslave slave 0 1n
Rmaster master 0 1e15
Rslave slave 0 1e15

* each step of VPK is the charge of one window on an ideal capacitor; the hand-over to the lower comparator blends
* VPK across the window of the upper's final read
Bupper 0 held_upper I = charge*v(window)*(v(index) < slots - 0.5 ? (move(v(index), v(upper_flag), 1)) : 0)
Blower 0 held_lower I = charge*v(window)*(v(index) > slots - 0.5
+ ? (move(v(index) - slots, v(lower_flag), -1)) : 0)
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
BMARK MARK VSS V = v(window)*(v(index) < slots - 0.5 ? (role(v(index), 0)) : role(v(index) - slots, 1))
BDONE DONE VSS V = v(index) > 2*slots - 0.5
.ends search
