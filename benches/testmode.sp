Kotix testmode: co-simulated sequencer steps the stages and the mux, tester reads IDD and TEST

* Production limits for the datasheet: the spread of the corners and the crossings widened by four
* sigma of the mismatch samples at tt and ss_cold, and rounded out.
* Currents in mA from VDD, or in uA into TEST at 0.9 V forced; voltages in V through 10 Mohm || 50 pF.
* VDREF hangs a load drop below VDD, so its limit is on that drop.
.param idd_off_min=32 idd_off_max=56
.param drv_step_min=11 drv_step_max=21
.param main_step_min=17 main_step_max=36
.param iq_drv_min=220 iq_drv_max=410
.param iq_main_min=85 iq_main_max=190
.param vcas_min=1.14 vcas_max=1.20
.param vb_main_min=0.45 vb_main_max=0.75
.param det_zero_min=-20 det_zero_max=20
.param vdref_drop_min=0.30 vdref_drop_max=0.90
.csparam idd_off_min={idd_off_min} idd_off_max={idd_off_max}
.csparam drv_step_min={drv_step_min} drv_step_max={drv_step_max}
.csparam main_step_min={main_step_min} main_step_max={main_step_max}
.csparam iq_drv_min={iq_drv_min} iq_drv_max={iq_drv_max}
.csparam iq_main_min={iq_main_min} iq_main_max={iq_main_max}
.csparam vcas_min={vcas_min} vcas_max={vcas_max}
.csparam vb_main_min={vb_main_min} vb_main_max={vb_main_max}
.csparam det_zero_min={det_zero_min} det_zero_max={det_zero_max}
.csparam vdref_drop_min={vdref_drop_min} vdref_drop_max={vdref_drop_max}

.include $ROOT/circuit/kotix.sp

* Tester timing: state k is entered on TCK edge k and read at the end of its low phase.
* States: OFF, DRV_OFF, MAIN_OFF, VCAS, IQ_DRV, IQ_MAIN, VB_MAIN, DET, DREF, then OFF again.
.param tck_period=5u first_edge=5u
.param force_start={first_edge + 3*tck_period}
.param force_end={first_edge + 5*tck_period}
.csparam tck_period={tck_period} first_edge={first_edge}

* Supplies and terminations
vsupply supply 0 {vdd}
lsupply supply supply_r 1n
rsupply supply_r vdd 0.2
vlogic vddd 0 {vddd}
iiref vdd iref 50u
rrfin rfin 0 50
rrfout rfout 0 50

* VSS through four bond wires
lvss1 vss vss_1 0.8n
rvss1 vss_1 0 0.1
lvss2 vss vss_2 0.8n
rvss2 vss_2 0 0.1
lvss3 vss vss_3 0.8n
rvss3 vss_3 0 0.1
lvss4 vss vss_4 0.8n
rvss4 vss_4 0 0.1

xkotix rfin rfout vdd vddd vss iref test sel0 sel1 sel2 sel3 sel4 sel5 drv_off main_off 0 0 kotix

* Sequencer
* d_cosim lists each vector from its top bit: inputs [ten tck], outputs [main_off drv_off sel5 .. sel0].
vtck tck 0 pulse(0 {vddd} {first_edge} 1n 1n {tck_period/2 - 1n} {tck_period})
vten ten 0 pwl(0 0 2u 0 2.01u {vddd})
ain [ten tck] [ten_d tck_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
aseq [ten_d tck_d] [main_off_d drv_off_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/kotix_seq_cosim.so"
aout [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d drv_off_d main_off_d]
+ [sel0_o sel1_o sel2_o sel3_o sel4_o sel5_o drv_off_o main_off_o] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=150p t_fall=150p

* Each output leaves through about 4 kohm, a sg13g2_buf_1's drive (its delay grows 2.8 ns a pF at 1.2 V).
rsel0 sel0_o sel0 4k
rsel1 sel1_o sel1 4k
rsel2 sel2_o sel2 4k
rsel3 sel3_o sel3 4k
rsel4 sel4_o sel4 4k
rsel5 sel5_o sel5 4k
rdrv_off drv_off_o drv_off 4k
rmain_off main_off_o main_off 4k

* Tester on TEST: a 0.9 V force in IQ_DRV and IQ_MAIN, a 10 Mohm || 50 pF voltmeter otherwise.
* Each relay moves while TCK is high, with every switch open.
cpad test 0 2p
vforce force 0 0.9
sforce test force force_relay 0 relay
vforce_relay force_relay 0 pwl(0 0 {force_start + 0.1u} 0 {force_start + 0.2u} 1 {force_end} 1 {force_end + 0.1u} 0)
ssense test meter sense_relay 0 relay
vsense_relay sense_relay 0 pwl(0 1 {force_start} 1 {force_start + 0.1u} 0 {force_end + 0.1u} 0 {force_end + 0.2u} 1)
rmeter meter 0 10meg
cmeter meter 0 50p
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

* 1e12 ohm from every node to ground (a picoampere at VDD): with the drawn core's extraction,
* ss_cold mismatch sample 2 stopped with 'timestep too small' in the output decoupling's damping
* rsil at the first state change, and ran with it.
.option rshunt=1e12

.control
* The stage currents, for the bench's own tracking figures, come from the centre-tap windings of L1
* and the output transformer.
save v(test) v(supply) i(vsupply) i(vforce) l.xkotix.xpassives.ll1_a#branch l.xkotix.xpassives.ll1_b#branch
+ l.xkotix.xpassives.lxf_a#branch l.xkotix.xpassives.lxf_b#branch
tran 10n 53u
rusage trantime
rusage tranpoints

* OFF, before the first edge
let read_start = first_edge - 0.1*tck_period
let read_stop = first_edge - 0.01*tck_period
meas tran idd_off avg i(vsupply) from=$&read_start to=$&read_stop
meas tran drv_a_off avg l.xkotix.xpassives.ll1_a#branch from=$&read_start to=$&read_stop
meas tran drv_b_off avg l.xkotix.xpassives.ll1_b#branch from=$&read_start to=$&read_stop
meas tran main_a_off avg l.xkotix.xpassives.lxf_a#branch from=$&read_start to=$&read_stop
meas tran main_b_off avg l.xkotix.xpassives.lxf_b#branch from=$&read_start to=$&read_stop

* DRV_OFF
let read_start = first_edge + 0.9*tck_period
let read_stop = first_edge + 0.99*tck_period
meas tran idd_drv_off avg i(vsupply) from=$&read_start to=$&read_stop

* MAIN_OFF, with the driver back from DRV_OFF
let read_start = read_start + tck_period
let read_stop = read_stop + tck_period
meas tran idd_main_off avg i(vsupply) from=$&read_start to=$&read_stop
meas tran drv_a_back avg l.xkotix.xpassives.ll1_a#branch from=$&read_start to=$&read_stop
meas tran drv_b_back avg l.xkotix.xpassives.ll1_b#branch from=$&read_start to=$&read_stop

* VCAS, the main stage still off
let read_start = read_start + tck_period
let read_stop = read_stop + tck_period
meas tran test_vcas avg v(test) from=$&read_start to=$&read_stop

* IQ_DRV, with the main stage back from MAIN_OFF and VCAS
let read_start = read_start + tck_period
let read_stop = read_stop + tck_period
meas tran force_drv avg i(vforce) from=$&read_start to=$&read_stop
meas tran main_a_back avg l.xkotix.xpassives.lxf_a#branch from=$&read_start to=$&read_stop
meas tran main_b_back avg l.xkotix.xpassives.lxf_b#branch from=$&read_start to=$&read_stop

* IQ_MAIN
let read_start = read_start + tck_period
let read_stop = read_stop + tck_period
meas tran force_main avg i(vforce) from=$&read_start to=$&read_stop

* VB_MAIN, DET and DREF
let read_start = read_start + tck_period
let read_stop = read_stop + tck_period
meas tran test_vb_main avg v(test) from=$&read_start to=$&read_stop
let read_start = read_start + tck_period
let read_stop = read_stop + tck_period
meas tran test_vdet avg v(test) from=$&read_start to=$&read_stop
let read_start = read_start + tck_period
let read_stop = read_stop + tck_period
meas tran test_vdref avg v(test) from=$&read_start to=$&read_stop
meas tran supply_v avg v(supply) from=$&read_start to=$&read_stop

* OFF again, after the sequence
let read_start = read_start + tck_period
let read_stop = read_stop + tck_period
meas tran idd_end avg i(vsupply) from=$&read_start to=$&read_stop

* readings
let idd_off_ma = -1e3*idd_off
let drv_step_ma = 1e3*(idd_drv_off - idd_off)
let main_step_ma = 1e3*(idd_main_off - idd_off)
let vcas_v = test_vcas
let iq_drv_ua = -1e6*force_drv
let iq_main_ua = -1e6*force_main
let vb_main_v = test_vb_main
let det_zero_mv = 1e3*(test_vdet - test_vdref)
let vdref_drop_v = supply_v - test_vdref

* the bench's own figures: each stage back at rest after its off state, replicas against stages
* (driver total over 50, main total over 200)
let drv_ma = 1e3*(drv_b_off - drv_a_off)
let main_ma = 1e3*(main_b_off - main_a_off)
let drv_return_pct = abs(100*(1e3*(drv_b_back - drv_a_back)/drv_ma - 1))
let main_return_pct = abs(100*(1e3*(main_b_back - main_a_back)/main_ma - 1))
let idd_return_pct = abs(100*(idd_end/idd_off - 1))
let iq_drv_track_pct = abs(100*(0.05*iq_drv_ua/drv_ma - 1))
let iq_main_track_pct = abs(100*(0.2*iq_main_ua/main_ma - 1))

let fails = (idd_off_ma lt idd_off_min) + (idd_off_ma gt idd_off_max)
let fails = fails + (drv_step_ma lt drv_step_min) + (drv_step_ma gt drv_step_max)
let fails = fails + (main_step_ma lt main_step_min) + (main_step_ma gt main_step_max)
let fails = fails + (vcas_v lt vcas_min) + (vcas_v gt vcas_max)
let fails = fails + (iq_drv_ua lt iq_drv_min) + (iq_drv_ua gt iq_drv_max)
let fails = fails + (iq_main_ua lt iq_main_min) + (iq_main_ua gt iq_main_max)
let fails = fails + (vb_main_v lt vb_main_min) + (vb_main_v gt vb_main_max)
let fails = fails + (det_zero_mv lt det_zero_min) + (det_zero_mv gt det_zero_max)
let fails = fails + (vdref_drop_v lt vdref_drop_min) + (vdref_drop_v gt vdref_drop_max)

echo "idd_off_ma = $&idd_off_ma"
echo "drv_step_ma = $&drv_step_ma"
echo "main_step_ma = $&main_step_ma"
echo "vcas_v = $&vcas_v"
echo "iq_drv_ua = $&iq_drv_ua"
echo "iq_main_ua = $&iq_main_ua"
echo "vb_main_v = $&vb_main_v"
echo "det_zero_mv = $&det_zero_mv"
echo "vdref_drop_v = $&vdref_drop_v"
echo "drv_ma = $&drv_ma"
echo "main_ma = $&main_ma"
echo "drv_return_pct = $&drv_return_pct"
echo "main_return_pct = $&main_return_pct"
echo "idd_return_pct = $&idd_return_pct"
echo "iq_drv_track_pct = $&iq_drv_track_pct"
echo "iq_main_track_pct = $&iq_main_track_pct"
echo "fails = $&fails"
.endc

.end
