* stand-in demux_f: ideal flip-flops, output register clocked where en was high
.subckt demux_f d ck ckb en q0 q1 vdd vss
abridge [d ck ckb en] [dd dck dckb den] demux_adc
agate [dck den] dgck demux_and
afall dd dckb NULL NULL df NULL demux_flop
aretime df dck NULL NULL dnew NULL demux_flop
aprevious dnew dck NULL NULL dold NULL demux_flop
aout1 dnew dgck NULL NULL dq1 NULL demux_flop
aout0 dold dgck NULL NULL dq0 NULL demux_flop
aout [dq0 dq1] [q0 q1] demux_dac
.model demux_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model demux_and d_and(rise_delay=1p fall_delay=1p)
.model demux_flop d_dff(clk_delay=80p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model demux_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.ends demux_f
