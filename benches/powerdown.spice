window powerdown: the current of VDDA and VCCD together in the sixth period with PD high
* needs vdd, vccd, fclk, k_upper, k_lower and wake_count from the deck's header and includes
.param vref = 1.65
.param cflag = 5f
.param tedge = 1n
.param tramp = 1u

* PD rises a quarter period into CLK low after the wake-up count and two more periods, and the current is taken
* over the sixth period after that
.param power = {ceil(tramp*fclk) + wake_count + 2}
.param start = {power + 5.25}
.param tstop = {(start + 1)/fclk}

Vvdda vdda_board 0 PWL(0 0 {tramp} {vdd})
Vvccd vccd_board 0 PWL(0 0 {tramp} {vccd})

* package: 0.5 Ohm in both supplies and in the ground return
Rvdda vdda_board vdda 0.5
Rvccd vccd_board vccd 0.5
Rvss 0 vss 0.5

Vclock clock 0 PULSE(0 1 {0.5/fclk - tedge/2} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
Bclk clk_drive vss V = v(clock)*v(vccd_board)
Rclk clk_drive clk 100
Vpower power 0 PULSE(0 1 {(power + 0.25)/fclk} {tedge} {tedge} {10*tstop} {10*tstop})
Bpd pd vss V = v(power)*v(vccd_board)

* VPK 20 mV above the upper threshold, so that DOWN is high until PD rises
Vref vref vss {vref}
BVPK vpk vss V = (1 + k_upper)*v(vref, vss) + 20m

Xdut vpk vref clk pd up down vdda vccd vss window
Cup up vss {cflag}
Cdown down vss {cflag}
Bwindow window 0 V = {start/fclk}

* this bench runs at reltol 1e-3, the simulator's default, in place of the 1e-4 that [spice] options sets for the
* summing nodes, because it takes a mean current with the block stopped (doc/benches.rst gives the comparison)
.options reltol=1e-3

.tran 1n {tstop} 0 {0.02/fclk}
.control
set num_threads=1
save v(clk) v(vss) v(vccd) v(pd) v(down) i(vvdda) i(vvccd) v(window)
run
set filetype=binary
let clock = v(clk) - v(vss)
let logic_rail = v(vccd) - v(vss)
let powerdown = v(pd) - v(vss)
let down_flag = v(down) - v(vss)
let analog_current = -i(vvdda)
let logic_current = -i(vvccd)
let window_start = v(window)
* a copy of one voltage or current keeps its type, and write would name it v(...) or i(...)
settype notype analog_current logic_current window_start
write powerdown.raw clock logic_rail powerdown down_flag analog_current logic_current window_start
.endc
.end
