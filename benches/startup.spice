window startup: a fast and a slow VDDA ramp, a dip to 1.2 V and a PD pulse, with VPK stepping through the window
* needs vdd, vccd, fclk, k_upper, k_lower and wake_count from the deck's header and includes
.param vref = 1.65
.param cflag = 5f
.param tedge = 1n
.param tfast = 1u
.param tslow = 20u
.param tdip = 20u
.param vdip = 1.2
.param toff = 2u

* after each release the wake-up count runs and then six periods, which hold every level of VPK; each supply event
* starts 0.6 periods into a period with VPK midway, once both flags have fallen, because no block can drop a flag
* before its supply falls, and PD rises a quarter period into the next, while CLK is low and clear of the falling
* edge at which the counter samples the flags
.param settle = {wake_count + 6}
.param first = {ceil(tfast*fclk)}
.param fall = {4*ceil((first + settle)/4)}
.param rise = {fall + ceil((tfast + toff)*fclk) + 1}
.param dip = {4*ceil((rise + ceil(tslow*fclk) + settle)/4)}
.param back = {dip + 1 + ceil((2*tfast + tdip)*fclk)}
.param power = {4*ceil((back + settle)/4)}
.param tstop = {(power + 6 + settle)/fclk}

* VDDA: up in 1 us, down in 1 us, up again in 20 us, a dip to 1.2 V for 20 us with 1 us edges; VCCD up in 1 us
Vvdda vdda_board 0 PWL(0 0 {tfast} {vdd} {(fall + 0.6)/fclk} {vdd} {(fall + 0.6)/fclk + tfast} 0 {rise/fclk} 0
+ {rise/fclk + tslow} {vdd} {(dip + 0.6)/fclk} {vdd} {(dip + 0.6)/fclk + tfast} {vdip}
+ {(dip + 0.6)/fclk + tfast + tdip} {vdip} {(dip + 0.6)/fclk + 2*tfast + tdip} {vdd})
Vvccd vccd_board 0 PWL(0 0 {tfast} {vccd})

* package: 0.5 Ohm in both supplies and in the ground return
Rvdda vdda_board vdda 0.5
Rvccd vccd_board vccd 0.5
Rvss 0 vss 0.5

* CLK low for the first half of each period; PD high for 5 periods from a quarter period into CLK low
Vclock clock 0 PULSE(0 1 {0.5/fclk - tedge/2} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
Bclk clk_drive vss V = v(clock)*v(vccd_board)
Rclk clk_drive clk 100
Vpower power 0 PULSE(0 1 {(power + 1.25)/fclk} {tedge} {tedge} {5/fclk - tedge} {10*tstop})
Bpd pd vss V = v(power)*v(vccd_board)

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
Bedges edges 0 V = {wake_count}

* this bench runs at reltol 1e-3, the simulator's default, in place of the 1e-4 that [spice] options sets for
* the summing nodes, because VPK stays 20 mV or more from each threshold; on the extracted window at tt (both clocks)
* and ff_cold_high (100 kHz) the two tolerances gave the same flags at the end of every period but two, both on the
* 20 us ramp at tt and 1 MHz with VDDA at 1.48 V and 1.64 V, in 0.46 to 0.57 times the CPU (doc/benches.rst); the
* later .options line overrides the earlier one
.options reltol=1e-3

* the step never exceeds the 20 ns of a 1 MHz run: with 200 ns steps at 100 kHz a wake-up flip-flop toggled within
* one step as the next CLK edge began, at ff_cold_high in the startup bench, and did not with 20 ns steps or trtol 1
.tran 1n {tstop} 0 {min(0.02/fclk, 20n)}
.control
set num_threads=1
save v(clk) v(up) v(down) v(vccd) v(vss) v(vdda) v(vdda_board) v(vccd_board) v(pd) v(xdut.wake_rn) v(edges)
run
set filetype=binary
let clock = v(clk) - v(vss)
let up_flag = v(up) - v(vss)
let down_flag = v(down) - v(vss)
let logic_rail = v(vccd) - v(vss)
let analog_rail = v(vdda) - v(vss)
let analog_supply = v(vdda_board)
let logic_supply = v(vccd_board)
let powerdown = v(pd) - v(vss)
let count_reset = v(xdut.wake_rn) - v(vss)
let count_edges = v(edges)
* a copy of one voltage or current keeps its type, and write would name it v(...) or i(...)
settype notype analog_supply logic_supply count_edges
write startup.raw clock up_flag down_flag logic_rail analog_rail analog_supply logic_supply powerdown count_reset
+ count_edges
.endc
.end
