window supply: the mean current of VDDA and VCCD together once the wake-up count has ended
* needs vdd, vccd, fclk, k_upper, k_lower and wake_count from the deck's header and includes
.param vref = 1.65
.param cflag = 5f
.param tedge = 1n
.param tramp = 1u

* the supplies ramp in 1 us; after the wake-up count and two more periods the mean is taken over the next four, one
* turn of VPK's levels
.param start = {ceil(tramp*fclk) + wake_count + 2}
.param periods = 4
.param tstop = {(start + periods)/fclk}

Vvdda vdda_board 0 PWL(0 0 {tramp} {vdd})
Vvccd vccd_board 0 PWL(0 0 {tramp} {vccd})

* package: 0.5 Ohm in both supplies and in the ground return
Rvdda vdda_board vdda 0.5
Rvccd vccd_board vccd 0.5
Rvss 0 vss 0.5

Vclock clock 0 PULSE(0 1 {0.5/fclk - tedge/2} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
Bclk clk_drive vss V = v(clock)*v(vccd_board)
Rclk clk_drive clk 100
Vpd pd vss 0

* VPK in periods of four: midway between the thresholds, 20 mV above the upper one, 20 mV below the lower one and
* above again, each level from a quarter period before a falling edge, so that each flag rises from the other's
* state and from neither
Vref vref vss {vref}
Vabove above 0 PULSE(0 1 {0.75/fclk} 10n 10n {1/fclk - 10n} {2/fclk})
Vbelow below 0 PULSE(0 1 {1.75/fclk} 10n 10n {1/fclk - 10n} {4/fclk})
BVPK vpk vss V = (1 + (k_upper + k_lower)/2)*v(vref, vss)
+ + v(above)*((k_upper - k_lower)/2*v(vref, vss) + 20m) - v(below)*((k_upper - k_lower)/2*v(vref, vss) + 20m)

Xdut vpk vref clk pd up down vdda vccd vss window
Cup up vss {cflag}
Cdown down vss {cflag}
Bwindow window 0 V = {start/fclk}

* this bench runs at reltol 1e-3, the simulator's default, in place of the 1e-4 that [spice] options sets for the
* summing nodes, because it takes a mean current over four periods (doc/benches.rst gives the comparison)
.options reltol=1e-3

* the step never exceeds the 20 ns of a 1 MHz run: with 200 ns steps at 100 kHz a wake-up flip-flop toggled within
* one step as the next CLK edge began, at ff_cold_high in the startup bench, and did not with 20 ns steps or trtol 1
.tran 1n {tstop} 0 {min(0.02/fclk, 20n)}
.control
set num_threads=1
save v(clk) v(vss) v(vccd) i(vvdda) i(vvccd) v(window)
run
set filetype=binary
let clock = v(clk) - v(vss)
let logic_rail = v(vccd) - v(vss)
let analog_current = -i(vvdda)
let logic_current = -i(vvccd)
let window_start = v(window)
* a copy of one voltage or current keeps its type, and write would name it v(...) or i(...)
settype notype analog_current logic_current window_start
write supply.raw clock logic_rail analog_current logic_current window_start
.endc
.end
