window thresholds: both trip points by a held-VPK search, with the counter toggling between codes 31 and 32
.param overdrive = 0
.include "$ROOT/benches/search.spice"
.param vref = 1.65
.param tramp = 1u
.param cflag = 5f
.param tflag = 100n

* package: 0.5 Ohm in both supplies and in the ground return, shared by the block and the counter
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

* counter held at 32 until the supplies are up, then down on even and up on odd falling edges, so that all six
* bits toggle on every falling edge; the pattern changes where a flag would, tflag after the strobe
Vreset reset_level 0 PWL(0 0 {1.25/fclk} 0 {1.25/fclk + tedge} 1)
Vcount_down count_down_level 0 PULSE(0 1 {1.5/fclk + tflag} {tedge} {tedge} {1/fclk - tedge} {2/fclk})
Vcount_up count_up_level 0 PULSE(0 1 {2.5/fclk + tflag} {tedge} {tedge} {1/fclk - tedge} {2/fclk})
* each pattern drives its pin through 1 kOhm, as a gate would; driven straight from the sources, the counter's
* inputs stopped the 1 MHz run with a time step too small
Breset reset_drive vss V = v(reset_level)*v(vccd_board)
Bstep step_drive vss V = v(vccd_board)
Bcount_down count_down_drive vss V = v(count_down_level)*v(vccd_board)
Bcount_up count_up_drive vss V = v(count_up_level)*v(vccd_board)
Rreset reset_drive reset_n 1k
Rstep step_drive step 1k
Rcount_down count_down_drive count_down 1k
Rcount_up count_up_drive count_up 1k
Xcounter clk reset_n step count_up count_down q0 q1 q2 q3 q4 q5 vccd vss counter
Bcode code vss V = (v(q0, vss) + 2*v(q1, vss) + 4*v(q2, vss) + 8*v(q3, vss) + 16*v(q4, vss) + 32*v(q5, vss))
+ /max(v(vccd, vss), 0.1)

* the step never exceeds the 20 ns of a 1 MHz run: with 200 ns steps at 100 kHz a wake-up flip-flop toggled within
* one step as the next CLK edge began, at ff_cold_high in the startup bench, and did not with 20 ns steps or trtol 1
.tran 1n {tstop} 0 {min(0.02/fclk, 20n)}
.control
set num_threads=1
stop when v(done) > 0.5
save v(clk) v(vpk) v(up) v(down) v(vccd) v(vref) v(thu) v(thl) v(mark) v(vss) v(done) v(vdda) v(xdut.saz) v(code)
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
let counter_code = v(code) - v(vss)
write thresholds.raw clock peak up_flag down_flag logic_rail reference upper_nominal lower_nominal marker
+ analog_rail autozero counter_code
.endc
.end
