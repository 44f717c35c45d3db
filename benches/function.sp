* Kotix function: power-up, idle, kicks on the main drains, then 1.95 GHz CW at -20 dBm

.include ../circuit/kotix.sp

.param fc = 1.95g
.param pin_dbm = -20
.param vsrc = '2*sqrt(2*50*1e-3*10**(pin_dbm/10))'
.param t_rf = 4u

* common-mode kick, then differential, into the main drains at idle
.param t_kick_cm = 3.3u
.param t_kick_diff = 3.4u
.param kick_edge = 0.2n
.param kick_width = 1n
.param i_kick = 5m
.csparam fc={fc} vsrc={vsrc} t_rf={t_rf} t_kick_cm={t_kick_cm} t_kick_diff={t_kick_diff}
.csparam kick_edge={kick_edge} kick_width={kick_width} i_kick={i_kick}

* supplies: VDD through 1 nH and 0.2 ohm, VDDD 2 us later, once the bias has settled
vvdd vdd_src 0 pwl(0 0 0.5u {vdd})
rvdd vdd_src vdd_feed 0.2
lvdd vdd_feed vdd 1n
vvddd vddd_src 0 pwl(0 0 2.5u 0 2.6u {vddd})
rvddd vddd_src vddd 1
iiref vdd iref_feed 50u
viref iref_feed iref 0

* VSS through four bond wires
lvss1 vss vss_1 0.8n
rvss1 vss_1 0 0.1
lvss2 vss vss_2 0.8n
rvss2 vss_2 0 0.1
lvss3 vss vss_3 0.8n
rvss3 vss_3 0 0.1
lvss4 vss vss_4 0.8n
rvss4 vss_4 0 0.1

* logic held in reset: every select low
vsel sel_src 0 0
rsel0 sel_src sel0 1k
rsel1 sel_src sel1 1k
rsel2 sel_src sel2 1k
rsel3 sel_src sel3 1k
rsel4 sel_src sel4 1k
rsel5 sel_src sel5 1k
rdrv_off sel_src drv_off 1k
rmain_off sel_src main_off 1k

* RF source, 50 ohm, starts at t_rf
vrf rf_src 0 dc 0 sin(0 {vsrc} {fc} {t_rf} 0 0)
rrf rf_src rfin 50
rload rfout 0 50
ctest test 0 2p

ikick_cmp 0 xkotix.outp pulse(0 {i_kick} {t_kick_cm} {kick_edge} {kick_edge} {kick_width})
ikick_cmn 0 xkotix.outn pulse(0 {i_kick} {t_kick_cm} {kick_edge} {kick_edge} {kick_width})
ikick_dp 0 xkotix.outp pulse(0 {i_kick} {t_kick_diff} {kick_edge} {kick_edge} {kick_width})
ikick_dn xkotix.outn 0 pulse(0 {i_kick} {t_kick_diff} {kick_edge} {kick_edge} {kick_width})

xkotix rfin rfout vdd vddd vss iref test sel0 sel1 sel2 sel3 sel4 sel5 drv_off main_off 0 0 kotix

.option method=gear
.save v(rfout) v(xkotix.outp) v(xkotix.outn) v(xkotix.vcas) v(xkotix.vb_main) i(vvdd) i(vvddd)
.tran 1n 4.2u

* Deck .meas lines next to a control block make batch ngspice run the
* transient twice, so every measure is made here.
.control
run
rusage trantime
rusage tranpoints

* quiescent current, every supply
meas tran idd_idle avg i(vvdd) from=3.6u to=3.9u
meas tran iddd_idle avg i(vvddd) from=3.6u to=3.9u
let iq_ma = -1000*(idd_idle + iddd_idle)

* power gain over 200 cycles once the bias has settled
let gain_start = t_rf + 50n
let gain_stop = t_rf + 50n + 200/fc
meas tran vout_rms rms v(rfout) from=$&gain_start to=$&gain_stop
let pout_w = vout_rms*vout_rms/50
let gain_db = 10*log10(pout_w/(vsrc*vsrc/400))

* bias nodes before VDDD and after: the switches must stay open
meas tran vcas_early find v(xkotix.vcas) at=2.45u
meas tran vcas_settled find v(xkotix.vcas) at=3.9u
meas tran vbmain_early find v(xkotix.vb_main) at=2.45u
meas tran vbmain_settled find v(xkotix.vb_main) at=3.9u
let vcas_shift_mv = 1000*abs(vcas_early - vcas_settled)
let vbmain_shift_mv = 1000*abs(vbmain_early - vbmain_settled)
meas tran idd_early avg i(vvdd) from=2.3u to=2.45u
let iq_early_ma = -1000*idd_early

echo "iq_ma = $&iq_ma"
echo "pout_w = $&pout_w"
echo "gain_db = $&gain_db"
echo "vcas_shift_mv = $&vcas_shift_mv"
echo "vbmain_shift_mv = $&vbmain_shift_mv"
echo "iq_early_ma = $&iq_early_ma"

print fc t_rf t_kick_cm t_kick_diff kick_edge kick_width i_kick > timing.txt
write function.raw v(rfout) v(xkotix.outp) v(xkotix.outn)
.endc
.end
