full-scale biphasic pulse timed by the phase sequencer in d_cosim
.include ../cells/hamstim.sp
.include fixture.sp
* the pulse bench's idle operating point, with the same fixture and every control input low
.include pulse.nodeset

VA VDDA 0 {vdd}
VD VDDD 0 {vddd}

* randles electrode, current sensed on the elec side
VIE ELEC el 0
RS el ecap 400
CDL ecap RET 1u
RCT ecap RET 100k

* full scale, no trim
.param full=2m
VTRIM5 s_trim5 0 0
VTRIM4 s_trim4 0 0
VTRIM3 s_trim3 0 0
VTRIM2 s_trim2 0 0
VTRIM1 s_trim1 0 0
VTRIM0 s_trim0 0 0

* clock, reset and start through their source resistance into the sequencer's input pins
* The clock is a sine because a pulse source sets four breakpoints a period and ngspice cuts the step to a
* tenth after each, which made the run several times as long. Its rising edge crosses vddd/2 1 ns after each
* 100 ns mark. The bridge sees the clock only at timepoints, and the 30 ns maximum step puts one in every
* half period, so no edge is missed.
VCLK s_clk 0 sin({vddd/2} {vddd/2} 10meg 0 0 -3.6)
VRST s_rst 0 pwl(0 0 0.95u 0 0.96u {vddd})
VSTART s_start 0 pwl(0 0 2.95u 0 2.96u {vddd} 3.05u {vddd} 3.06u 0)
RCLK s_clk clk 1k
RRST s_rst rst_n 1k
RSTART s_start start 1k
ACTRL [clk rst_n start] [clk_d rst_n_d start_d] sample
.model sample adc_bridge in_low={vddd/2} in_high={vddd/2}

* the sequencer, widths fixed in its wrapper: 20 cycles lead, 500 cathodic, 100 interphase, 500 anodic,
* 50 dead, 200 short, amplitude 63. Start is sampled at the 3 us clock edge.
ASEQ [clk_d rst_n_d start_d] [amp5_d amp4_d amp3_d amp2_d amp1_d amp0_d cath_d anod_d short_d busy_d] phases
.model phases d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer.vvp"]

* output drivers with real edges into the fixture's s_* nodes
ADRV [amp5_d amp4_d amp3_d amp2_d amp1_d amp0_d cath_d anod_d short_d busy_d]
+ [s_amp5 s_amp4 s_amp3 s_amp2 s_amp1 s_amp0 s_cath s_anod s_short busy] drive
.model drive dac_bridge out_low=0 out_high={vddd} t_rise=10n t_fall=10n
RBUSY busy 0 1meg

* step pacing from every clock edge that moves a control input, which also times that clock edge to 2 ns
XPACE1 pace t0=3u
XPACE2 pace t0=5u
XPACE3 pace t0=55u
XPACE4 pace t0=65u
XPACE5 pace t0=115u
XPACE6 pace t0=120u
XPACE7 pace t0=140u

.tran 20n 141u 0 30n

* edges at the macro's pins
.meas tran t_amp when v(AMP0)={vddd/2} rise=1
.meas tran t_cath_on when v(CATH)={vddd/2} rise=1
.meas tran t_cath_off when v(CATH)={vddd/2} fall=1
.meas tran t_anod_on when v(ANOD)={vddd/2} rise=1
.meas tran t_anod_off when v(ANOD)={vddd/2} fall=1
.meas tran t_amp_off when v(AMP0)={vddd/2} fall=1
.meas tran t_short_on when v(SHORT)={vddd/2} rise=1
.meas tran t_short_off when v(SHORT)={vddd/2} fall=1
.meas tran t_busy_off when v(busy)={vddd/2} fall=1
.meas tran lead_us param='(t_cath_on-t_amp)*1e6'
.meas tran cath_us param='(t_cath_off-t_cath_on)*1e6'
.meas tran gap_us param='(t_anod_on-t_cath_off)*1e6'
.meas tran anod_us param='(t_anod_off-t_anod_on)*1e6'
.meas tran dead_us param='(t_short_on-t_anod_off)*1e6'
.meas tran short_us param='(t_short_off-t_short_on)*1e6'

* delay of each edge after the clock edge that should have moved it, longest and shortest
* A cycle slipped either way shows as about 100 ns more or less.
.meas tran edge_delay_max_ns param='max(max(max(t_amp-3u, t_cath_on-5u), max(t_cath_off-55u, t_anod_on-65u)),
+ max(max(t_anod_off-115u, t_amp_off-115u), max(max(t_short_on-120u, t_short_off-140u), t_busy_off-140u)))*1e9'
.meas tran edge_delay_min_ns param='min(min(min(t_amp-3u, t_cath_on-5u), min(t_cath_off-55u, t_anod_on-65u)),
+ min(min(t_anod_off-115u, t_amp_off-115u), min(min(t_short_on-120u, t_short_off-140u), t_busy_off-140u)))*1e9'

* phase currents, settled part of each phase
.meas tran i_cath_signed avg i(vie) from=15u to=55u
.meas tran i_cath param='-i_cath_signed'
.meas tran i_anod avg i(vie) from=75u to=115u
.meas tran phase_error_pct param='max(abs(i_cath-full), abs(i_anod-full))/full*100'

* charge up to the clock edge that starts the short
.meas tran q_cath integ i(vie) from=0 to=60u
.meas tran q_anod integ i(vie) from=60u to=120u
.meas tran q_net integ i(vie) from=0 to=120u
.meas tran net_charge_pct param='abs(q_net)/(full*50u)*100'
.meas tran width_cath_us param='-q_cath/i_cath*1e6'
.meas tran width_anod_us param='q_anod/i_anod*1e6'

* 10 to 90 % rise of each phase
.meas tran t10_cath when i(vie)={-0.1*full} fall=1
.meas tran t90_cath when i(vie)={-0.9*full} fall=1
.meas tran t10_anod when i(vie)={0.1*full} rise=1 td=60u
.meas tran t90_anod when i(vie)={0.9*full} rise=1 td=60u
.meas tran rise_us param='max(t90_cath-t10_cath, t90_anod-t10_anod)*1e6'
.end
