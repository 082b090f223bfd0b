* behavioural stand-in of the testbench counter, a kit-free 6-bit up-down counter with end stops
* RESET_N low loads 32; steps on the falling CLK edge while STEP is high
.subckt counter CLK RESET_N STEP UP DOWN Q0 Q1 Q2 Q3 Q4 Q5 VCCD VSS
* internal nets must not share a name with a pin, because SPICE names ignore case

Bclock clock_level 0 V = v(CLK, VSS)/max(v(VCCD, VSS), 0.1)
Breset reset_level 0 V = v(RESET_N, VSS) < 0.5*v(VCCD, VSS) || v(VCCD, VSS) < 1.2
Bstep step_level 0 V = v(STEP, VSS)/max(v(VCCD, VSS), 0.1)
Bup up_level 0 V = v(UP, VSS)/max(v(VCCD, VSS), 0.1)
Bdown down_level 0 V = v(DOWN, VSS)/max(v(VCCD, VSS), 0.1)
Ainputs [clock_level reset_level step_level up_level down_level] [clock_in reset_in step_in up_in down_in] level
.model level adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* direction, stopped at all ones and all zeros
Afalling clock_in falling inverter
Aup_bar up_in up_bar inverter
Adown_bar down_in down_bar inverter
Afull [bit0 bit1 bit2 bit3 bit4 bit5] full gate
Aempty [bit0_bar bit1_bar bit2_bar bit3_bar bit4_bar bit5_bar] empty gate
Afull_bar full not_full inverter
Aempty_bar empty not_empty inverter
Acount_up [step_in up_in down_bar not_full] count_up gate
Acount_down [step_in down_in up_bar not_empty] count_down gate

* toggle conditions of a synchronous up-down counter
Acarry1 [count_up bit0] carry1 gate
Acarry2 [count_up bit0 bit1] carry2 gate
Acarry3 [count_up bit0 bit1 bit2] carry3 gate
Acarry4 [count_up bit0 bit1 bit2 bit3] carry4 gate
Acarry5 [count_up bit0 bit1 bit2 bit3 bit4] carry5 gate
Aborrow1 [count_down bit0_bar] borrow1 gate
Aborrow2 [count_down bit0_bar bit1_bar] borrow2 gate
Aborrow3 [count_down bit0_bar bit1_bar bit2_bar] borrow3 gate
Aborrow4 [count_down bit0_bar bit1_bar bit2_bar bit3_bar] borrow4 gate
Aborrow5 [count_down bit0_bar bit1_bar bit2_bar bit3_bar bit4_bar] borrow5 gate
Atoggle0 [count_up count_down] toggle0 either
Atoggle1 [carry1 borrow1] toggle1 either
Atoggle2 [carry2 borrow2] toggle2 either
Atoggle3 [carry3 borrow3] toggle3 either
Atoggle4 [carry4 borrow4] toggle4 either
Atoggle5 [carry5 borrow5] toggle5 either

Abit0 toggle0 falling NULL reset_in bit0 bit0_bar flop
Abit1 toggle1 falling NULL reset_in bit1 bit1_bar flop
Abit2 toggle2 falling NULL reset_in bit2 bit2_bar flop
Abit3 toggle3 falling NULL reset_in bit3 bit3_bar flop
Abit4 toggle4 falling NULL reset_in bit4 bit4_bar flop
Abit5 toggle5 falling reset_in NULL bit5 bit5_bar flop

Aoutputs [bit0 bit1 bit2 bit3 bit4 bit5] [q0_level q1_level q2_level q3_level q4_level q5_level] output
BQ0 Q0 VSS V = v(q0_level)*v(VCCD, VSS)
BQ1 Q1 VSS V = v(q1_level)*v(VCCD, VSS)
BQ2 Q2 VSS V = v(q2_level)*v(VCCD, VSS)
BQ3 Q3 VSS V = v(q3_level)*v(VCCD, VSS)
BQ4 Q4 VSS V = v(q4_level)*v(VCCD, VSS)
BQ5 Q5 VSS V = v(q5_level)*v(VCCD, VSS)

.model flop d_tff(clk_delay=1e-10 set_delay=1e-10 reset_delay=1e-10 rise_delay=1e-10 fall_delay=1e-10)
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)
.model output dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-10 t_fall=1e-10)
.ends counter
