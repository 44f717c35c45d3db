* Kotix function: power-up, idle, then 1.95 GHz CW at -20 dBm

.include ../circuit/kotix.sp

.param fc = 1.95g
.param pin_dbm = -20
.param vsrc = '2*sqrt(2*50*1e-3*10**(pin_dbm/10))'
.param t_rf = 3u

* supplies: VDD through 1 nH and 0.2 ohm, VDDD 1 us later
vvdd vdd_src 0 pwl(0 0 0.5u {vdd})
rvdd vdd_src vdd_feed 0.2
lvdd vdd_feed vdd 1n
vvddd vddd_src 0 pwl(0 0 1.5u 0 1.6u {vddd})
rvddd vddd_src vddd 1
iiref vdd iref_feed 50u
viref iref_feed iref 0

* logic held in reset: every select low
vsel sel_src 0 0
rsel0 sel_src sel0 1k
rsel1 sel_src sel1 1k
rsel2 sel_src sel2 1k
rsel3 sel_src sel3 1k
rsel4 sel_src sel4 1k
rsel5 sel_src sel5 1k

* RF source, 50 ohm, starts at t_rf
vrf rf_src 0 dc 0 sin(0 {vsrc} {fc} {t_rf} 0 0)
rrf rf_src rfin 50
rload rfout 0 50
ctest test 0 2p

xkotix rfin rfout vdd vddd 0 iref test sel0 sel1 sel2 sel3 sel4 sel5 kotix

.option method=gear acct
.tran 1n 3.2u

* quiescent current, every supply
.meas tran idd_idle avg i(vvdd) from=2.6u to=2.9u
.meas tran iddd_idle avg i(vvddd) from=2.6u to=2.9u
.meas tran iq_ma param='-1000*(idd_idle + iddd_idle)'

* power gain over 200 cycles once the bias has settled
.meas tran pout_w avg par('v(rfout)*v(rfout)/50') from={t_rf + 50n} to={t_rf + 50n + 200/fc}
.meas tran gain_db param='10*log10(pout_w/(vsrc*vsrc/400))'

* bias nodes before VDDD and after: the switches must stay open
.meas tran vcas_early find v(xkotix.vcas) at=1.45u
.meas tran vcas_settled find v(xkotix.vcas) at=2.9u
.meas tran vbmain_early find v(xkotix.vb_main) at=1.45u
.meas tran vbmain_settled find v(xkotix.vb_main) at=2.9u
.meas tran vcas_shift_mv param='1000*abs(vcas_early - vcas_settled)'
.meas tran vbmain_shift_mv param='1000*abs(vbmain_early - vbmain_settled)'
.meas tran idd_early avg i(vvdd) from=1.3u to=1.45u
.meas tran iq_early_ma param='-1000*idd_early'
.end
