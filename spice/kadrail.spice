.subckt kadrail vdd vddd vss pvdd pgnd vin vout lx en clk rst_n

* LOGIC INPUTS
aadc_in [clk rst_n en] [clk_d rst_n_d en_d] kadrail_adc
.model kadrail_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p)

* SEQUENCER
* Icarus runs the compiled RTL, so make builds build/rtl/kr_seq.vvp before any deck that holds kadrail.
aseq [clk_d rst_n_d en_d] [en_bias_d en_amp_d en_classd_d] null kadrail_seq
.model kadrail_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kr_seq.vvp"]

* STANDARD-CELL OUTPUTS
* Each output stands for a cell driver, so it leaves through 2 kOhm with 0.2 ns edges.
adac_out [en_bias_d en_amp_d en_classd_d] [en_bias_s en_amp_s en_classd_s] kadrail_dac
.model kadrail_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n)
rout_bias en_bias_s en_bias 2k
rout_amp en_amp_s en_amp 2k
rout_classd en_classd_s en_classd 2k

xcore vdd vddd vss pvdd pgnd vin vout lx en_bias en_amp en_classd kr_core

.ends kadrail
