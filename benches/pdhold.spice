window PD hold: VDDA up, then VCCD ramped from 0 V in 100 us with PD asserted throughout
* needs vdd, vccd, fclk, k_upper and k_lower from the deck's header and includes
.param vref = 1.65
.param cflag = 5f
.param tedge = 1n
.param tramp = 1u
* VCCD starts once VDDA has stood for one period, ramps in 100 us and then stands for five periods
.param tvccd = 100u
.param start = {tramp + 1/fclk}
.param tstop = {start + tvccd + 5/fclk}

Vvdda vdda_board 0 PWL(0 0 {tramp} {vdd})
Vvccd vccd_board 0 PWL(0 0 {start} 0 {start + tvccd} {vccd})

* package: 0.5 Ohm in both supplies and in the ground return
Rvdda vdda_board vdda 0.5
Rvccd vccd_board vccd 0.5
Rvss 0 vss 0.5

* CLK runs from the first period, swinging to the board's VCCD as the counter's logic does; PD is tied to that VCCD,
* so it is asserted from the first moment that VCCD has any level
Vclock clock 0 PULSE(0 1 {0.5/fclk - tedge/2} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
Bclk clk_drive vss V = v(clock)*v(vccd_board)
Rclk clk_drive clk 100
Bpd pd vss V = v(vccd_board)

* VPK 20 mV above the upper threshold, so that DOWN would rise if the block ran
Vref vref vss {vref}
BVPK vpk vss V = (1 + k_upper)*v(vref, vss) + 20m

Xdut vpk vref clk pd up down vdda vccd vss window
Cup up vss {cflag}
Cdown down vss {cflag}

* this bench runs at reltol 1e-3, the simulator's default, in place of the 1e-4 that [spice] options sets for the
* summing nodes, because it times logic levels with the block held (doc/benches.rst gives the comparison)
.options reltol=1e-3

.tran 1n {tstop} 0 {min(0.02/fclk, 20n)}
.control
set num_threads=1
save v(clk) v(vss) v(vdda) v(vccd) v(vccd_board) v(pd) v(up) v(down) v(xdut.run) v(xdut.ck)
run
set filetype=binary
let clock = v(clk) - v(vss)
let analog_rail = v(vdda) - v(vss)
let logic_rail = v(vccd) - v(vss)
let logic_supply = v(vccd_board)
let powerdown = v(pd) - v(vss)
let up_flag = v(up) - v(vss)
let down_flag = v(down) - v(vss)
let running = v(xdut.run) - v(vss)
let inner_clock = v(xdut.ck) - v(vss)
* a copy of one voltage or current keeps its type, and write would name it v(...) or i(...)
settype notype logic_supply
write pdhold.raw clock analog_rail logic_rail logic_supply powerdown up_flag down_flag running inner_clock
.endc
.end
