* stand-in div2: ideal toggle flip-flop
.subckt div2 ck q qb vdd vss
abridge [ck] [dck] div_adc
aflop dqb dck NULL NULL dq dqb div_flop
aout [dq dqb] [q qb] div_dac
.model div_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model div_flop d_dff(clk_delay=80p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.ends div2
