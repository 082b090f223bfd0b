* behavioural stand-in of the window comparator, kit-free, for developing the benches
* its thresholds follow k_upper and k_lower from the sizing script's file, offsets and hysteresis are in V and
* delays in s
.subckt window VPK VREF CLK PD UP DOWN VDDA VCCD VSS
+ params: offset_upper=0 offset_lower=0 hysteresis_upper=0 hysteresis_lower=0 delay_upper_rise=50n
+ delay_upper_fall=50n delay_lower_rise=50n delay_lower_fall=50n latch_phase=20n frozen=0 run_current=0
+ stop_current=0 ungated=0 reset_below=2.5 blind_low=0 blind_high=0

* inputs as logic levels
Bclock clock_level 0 V = v(CLK, VSS)/max(v(VCCD, VSS), 0.1)
Breset reset_level 0 V = v(PD, VSS) > 0.5*v(VCCD, VSS) || v(VDDA, VSS) < {reset_below} || v(VCCD, VSS) < 1.2 || {frozen} > 0.5
* while a comparator's last decision is high, its threshold moves inward by its hysteresis
Babove above_level 0 V = v(VPK, VSS) > (1 + k_upper)*v(VREF, VSS) + {offset_upper} - {hysteresis_upper}*v(memory_upper)
Bbelow below_level 0 V = v(VPK, VSS) < (1 + k_lower)*v(VREF, VSS) + {offset_lower} + {hysteresis_lower}*v(memory_lower)
Bungated ungated_level 0 V = {ungated}
Ainputs [clock_level reset_level above_level below_level ungated_level] [clock reset above below ungated] level
.model level adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* VPK sampled at the falling edge, decided at the rising edge and held for a period
Aclock_bar clock clock_bar inverter
Asample_upper above clock_bar NULL NULL sample_upper NULL flop
Asample_lower below clock_bar NULL NULL sample_lower NULL flop
Adecide_upper sample_upper clock NULL NULL decision_upper not_upper flop
Adecide_lower sample_lower clock NULL NULL decision_lower not_lower flop
Amemory [decision_upper decision_lower] [memory_upper memory_lower] flag

* auto-zero from the end of the latch phase to the falling edge
Alatch clock latched latch
Aphase [latched] [phase_level] flag
BSAZ SAZ VSS V = v(phase_level)*v(VDDA, VSS)

* wake-up count of 4 falling CLK edges after power-up or PD
Areset_bar reset not_reset inverter
Awake1 not_reset clock_bar NULL reset wake1 NULL flop
Awake2 wake1 clock_bar NULL reset wake2 NULL flop
Awake3 wake2 clock_bar NULL reset wake3 NULL flop
Awake4 wake3 clock_bar NULL reset awake NULL flop

* supply current drawn from VDDA, run_current while the count is out of reset and stop_current while it is held
Bload VDDA VSS I = v(reset_level) > 0.5 ? {stop_current} : {run_current}

* the count's reset, released high like the window's net wake_rn
Awake_rn [not_reset] [wake_rn_level] flag
Bwake_rn wake_rn VSS V = v(wake_rn_level)*v(VDDA, VSS)

* the block's run signal and its inner clock, as the window's nets run and ck: both stop while the reset holds,
* except that VCCD between blind_low and blind_high lets them run whatever PD reads
Brun run VSS V = (v(reset_level) < 0.5 || (v(VCCD, VSS) > {blind_low} && v(VCCD, VSS) < {blind_high}))
+ ? v(VDDA, VSS) : 0
Bck ck VSS V = v(run, VSS) > 0.5*v(VDDA, VSS) && v(clock_level) > 0.5 ? v(VDDA, VSS) : 0

* each flag gated by the other's complement, then delayed
* ungated at 1 lets the flags through before the count has ended
Aenable [awake ungated] enabled either
Agate_down [decision_upper not_lower enabled] down_gated gate
Agate_up [decision_lower not_upper enabled] up_gated gate
Adelay_down down_gated down_late delay_upper
Adelay_up up_gated up_late delay_lower
Aflags [down_late up_late] [down_level up_level] flag
Bdown DOWN VSS V = v(down_level)*v(VCCD, VSS)
Bup UP VSS V = v(up_level)*v(VCCD, VSS)

.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)
.model delay_upper d_buffer(rise_delay={delay_upper_rise} fall_delay={delay_upper_fall})
.model delay_lower d_buffer(rise_delay={delay_lower_rise} fall_delay={delay_lower_fall})
.model latch d_buffer(rise_delay={latch_phase} fall_delay=1e-12)
.model flag dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-10 t_fall=1e-10)
.ends window
