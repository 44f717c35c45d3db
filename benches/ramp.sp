* Kotix ramp: envelope held low, up over 200 ns, held high with a common-mode kick, down over 100 ns

.include ../circuit/kotix.sp

* available power in dBm, linear in dB between the two levels
.param fc = 1.95g
.param p_low = -36
.param p_high = 8

* The low hold lets the tuned networks ring up before the reference gain is
* read; the post script reports how flat its last windows are.
.param t_rf = 1n
.param t_rise = 1n
.param t_low = 40n
.param t_up = 200n
.param t_high = 40n
.param t_down = 100n
.param t_stop = 't_low + t_up + t_high + t_down + 2n'

* common-mode kick into both main drains, t_kick into the high hold
.param t_kick = 10n
.param kick_edge = 0.2n
.param kick_width = 1n
.param i_kick = 30m

.param a_low = '2*sqrt(2*50*1e-3*10**(p_low/10))'
.param span_db = 'p_high - p_low'
.param t_fall = 't_low + t_up + t_high'
.csparam fc={fc} p_low={p_low} p_high={p_high} t_rf={t_rf} t_rise={t_rise} t_low={t_low} t_up={t_up}
.csparam t_high={t_high} t_down={t_down} t_kick={t_kick} kick_edge={kick_edge} kick_width={kick_width} i_kick={i_kick}

* supplies, VDD through 1 nH and 0.2 ohm
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_feed 0.2
lvdd vdd_feed vdd 1n
vvddd vddd_src 0 {vddd}
rvddd vddd_src vddd 1
iiref vdd iref 50u

* VSS through four bond wires
lvss1 vss vss_1 0.8n
rvss1 vss_1 0 0.1
lvss2 vss vss_2 0.8n
rvss2 vss_2 0 0.1
lvss3 vss vss_3 0.8n
rvss3 vss_3 0 0.1
lvss4 vss vss_4 0.8n
rvss4 vss_4 0 0.1

vsel sel_src 0 0
rsel0 sel_src sel0 1k
rsel1 sel_src sel1 1k
rsel2 sel_src sel2 1k
rsel3 sel_src sel3 1k
rsel4 sel_src sel4 1k
rsel5 sel_src sel5 1k
rdrv_off sel_src drv_off 1k
rmain_off sel_src main_off 1k
ctest test 0 2p

* envelope: low hold, up, high hold, down
benv envelope 0 v='a_low*pow(10, span_db/20*(time < t_low ? 0 : time < t_low + t_up ? (time - t_low)/t_up
+ : time < t_fall ? 1 : time < t_fall + t_down ? 1 - (time - t_fall)/t_down : 0))'
brf rf_src 0 v='time < t_rf ? 0 : min(1, (time - t_rf)/t_rise)*v(envelope)*sin(2*3.14159265*fc*(time - t_rf))'
rrf rf_src rfin 50
rload rfout 0 50

ikick_p 0 xkotix.outp pulse(0 {i_kick} {t_low + t_up + t_kick} {kick_edge} {kick_edge} {kick_width})
ikick_n 0 xkotix.outn pulse(0 {i_kick} {t_low + t_up + t_kick} {kick_edge} {kick_edge} {kick_width})

xkotix rfin rfout vdd vddd vss iref test sel0 sel1 sel2 sel3 sel4 sel5 drv_off main_off 0 0 kotix

.option method=gear
.tran 20p {t_stop} 0 20p

.control
* every MOS terminal for the stress figure, listed from the expanded netlist
listing e > listing.txt
shell python3 $ROOT/benches/save_terminals.py listing.txt terminals.sp

* The project root is on signoff's sourcepath, where a stale terminals.sp would
* stand in for a failed listing, so only the run folder is searched.
unset sourcepath
source terminals.sp

* Saves made before a source are lost, so they follow it.
save $mos_terminals
* the post's own nodes, the main stage's as the extraction names them
save v(rf_src) v(rfout) v(vdd_src) v(vddd_src) i(vvdd) i(vvddd) v(xkotix.tap_out) v(xkotix.outp) v(xkotix.outn)
save v(xkotix.xcore.xmain_mid_p) v(xkotix.xcore.xmain_mid_n) v(xkotix.xcore.xmain_cgg_p) v(xkotix.xcore.xmain_cgg_n)

run
rusage trantime
rusage tranpoints
print fc p_low p_high t_rf t_rise t_low t_up t_high t_down t_kick kick_edge kick_width i_kick > timing.txt
write ramp.raw
.endc
.end
