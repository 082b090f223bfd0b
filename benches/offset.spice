window offset: both trip points by a held-VPK search, without the counter
.param overdrive = 0
.include "$ROOT/benches/search.spice"
.param vref = 1.65
.param tramp = 1u
.param cflag = 5f

* package: 0.5 Ohm in both supplies and in the ground return
Vvdda vdda_board 0 PWL(0 0 {tramp} {vdd})
Vvccd vccd_board 0 PWL(0 0 {tramp} {vccd})
Rvdda vdda_board vdda 0.5
Rvccd vccd_board vccd 0.5
Rvss 0 vss 0.5

* inputs referred to the die's VSS
* CLK drives its pin through 100 Ohm: driven straight from the source, the run at ff_cold_high stopped with a time
* step too small on that source
Bclk clk_drive vss V = v(clock)*v(vccd_board)
Rclk clk_drive clk 100
Vpd pd vss 0
Vref vref vss {vref}
Xsearch vpk vref up down vccd vss mark thu thl done search

Xdut vpk vref clk pd up down vdda vccd vss window
Cup up vss {cflag}
Cdown down vss {cflag}

.tran 1n {tstop} 0 {0.02/fclk}
.control
set num_threads=1
stop when v(done) > 0.5
save v(clk) v(vpk) v(up) v(down) v(vccd) v(vref) v(thu) v(thl) v(mark) v(vss) v(done) v(vdda) v(xdut.saz)
run
set filetype=binary
let clock = v(clk) - v(vss)
let peak = v(vpk) - v(vss)
let up_flag = v(up) - v(vss)
let down_flag = v(down) - v(vss)
let logic_rail = v(vccd) - v(vss)
let reference = v(vref) - v(vss)
let upper_nominal = v(thu) - v(vss)
let lower_nominal = v(thl) - v(vss)
let marker = v(mark) - v(vss)
let analog_rail = v(vdda) - v(vss)
let autozero = v(xdut.saz) - v(vss)
write offset.raw clock peak up_flag down_flag logic_rail reference upper_nominal lower_nominal marker
+ analog_rail autozero
.endc
.end
