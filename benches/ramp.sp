* Kotix ramp: 1.95 GHz envelope up over 200 ns and down over 100 ns

.include ../circuit/kotix.sp

.param fc = 1.95g
.param t_on = 10n
.param t_up = 200n
.param t_down = 100n
* available power from -30 to +6 dBm, linear in dB
.param p_low = -30
.param p_high = 6
.param a_low = '2*sqrt(2*50*1e-3*10**(p_low/10))'
.param span_db = 'p_high - p_low'

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_feed 0.2
lvdd vdd_feed vdd 1n
vvddd vddd_src 0 {vddd}
rvddd vddd_src vddd 1
iiref vdd iref 50u
vsel sel_src 0 0
rsel0 sel_src sel0 1k
rsel1 sel_src sel1 1k
rsel2 sel_src sel2 1k
rsel3 sel_src sel3 1k
rsel4 sel_src sel4 1k
rsel5 sel_src sel5 1k
ctest test 0 2p

* envelope in dB: flat, up, down, flat
benv envelope 0 v='a_low*pow(10, span_db/20*(time < t_on ? 0 : time < t_on + t_up ? (time - t_on)/t_up : time < t_on + t_up + t_down ? 1 - (time - t_on - t_up)/t_down : 0))'
brf rf_src 0 v='time < 1n ? 0 : v(envelope)*sin(2*3.14159265*fc*(time - 1n))'
rrf rf_src rfin 50
rload rfout 0 50

xkotix rfin rfout vdd vddd 0 iref test sel0 sel1 sel2 sel3 sel4 sel5 kotix

.option method=gear acct
.tran 20p 320n 0 20p

.control
run
listing e > listing.txt
write ramp.raw
.endc
.end
