Kotix testmode: co-simulated sequencer steps the mux, tester reads each state on TEST

* Production limits for the datasheet, held at every corner with margin. Currents in uA at
* 0.9 V forced, voltages in V through 10 Mohm || 50 pF. VDET and VDREF hang a load drop
* below VDD, which alone moves them 0.3 V between corners, so their limits are on that drop.
.param iq_drv_min=240 iq_drv_max=400
.param iq_main_min=105 iq_main_max=180
.param vcas_min=1.12 vcas_max=1.21
.param vb_main_min=0.45 vb_main_max=0.80
.param vdet_drop_min=0.15 vdet_drop_max=1.10
.param vdref_drop_min=0.15 vdref_drop_max=1.10
.csparam iq_drv_min={iq_drv_min} iq_drv_max={iq_drv_max}
.csparam iq_main_min={iq_main_min} iq_main_max={iq_main_max}
.csparam vcas_min={vcas_min} vcas_max={vcas_max}
.csparam vb_main_min={vb_main_min} vb_main_max={vb_main_max}
.csparam vdet_drop_min={vdet_drop_min} vdet_drop_max={vdet_drop_max}
.csparam vdref_drop_min={vdref_drop_min} vdref_drop_max={vdref_drop_max}

.include $ROOT/circuit/kotix.sp

* Tester timing: state k is entered on TCK edge k and read at the end of its low phase
.param tck_period=10u first_edge=5u
.param force_end={first_edge + 2*tck_period}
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

xkotix rfin rfout vdd vddd vss iref test sel0 sel1 sel2 sel3 sel4 sel5 0 0 kotix

* Sequencer
* d_cosim lists each vector from its top bit: inputs [ten tck], outputs [sel5 .. sel0].
vtck tck 0 pulse(0 {vddd} {first_edge} 1n 1n {tck_period/2 - 1n} {tck_period})
vten ten 0 pwl(0 0 2u 0 2.01u {vddd})
ain [ten tck] [ten_d tck_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
aseq [ten_d tck_d] [sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/kotix_seq_cosim.so"
aout [sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d] [sel0 sel1 sel2 sel3 sel4 sel5] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=150p t_fall=150p

* Tester on TEST: a 0.9 V force for the IQ states, then a 10 Mohm || 50 pF voltmeter
cpad test 0 2p
vforce force 0 0.9
sforce test force force_relay 0 relay
vforce_relay force_relay 0 pwl(0 0 {first_edge} 0 {first_edge + 0.1u} 1 {force_end} 1 {force_end + 0.1u} 0)
ssense test meter sense_relay 0 relay
vsense_relay sense_relay 0 pwl(0 0 {force_end + 0.1u} 0 {force_end + 0.2u} 1)
rmeter meter 0 10meg
cmeter meter 0 50p
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
* The stage currents come from the centre-tap windings of L1 and the output transformer.
save v(test) v(supply) i(vforce) l.xkotix.xpassives.ll1_a#branch l.xkotix.xpassives.ll1_b#branch
+ l.xkotix.xpassives.lxf_a#branch l.xkotix.xpassives.lxf_b#branch
tran 10n 67u

let read_start = first_edge + 0.9*tck_period
let read_stop = first_edge + 0.99*tck_period
meas tran force_drv avg i(vforce) from=$&read_start to=$&read_stop
meas tran drv_a avg l.xkotix.xpassives.ll1_a#branch from=$&read_start to=$&read_stop
meas tran drv_b avg l.xkotix.xpassives.ll1_b#branch from=$&read_start to=$&read_stop
let read_start = read_start + tck_period
let read_stop = read_stop + tck_period
meas tran force_main avg i(vforce) from=$&read_start to=$&read_stop
meas tran main_a avg l.xkotix.xpassives.lxf_a#branch from=$&read_start to=$&read_stop
meas tran main_b avg l.xkotix.xpassives.lxf_b#branch from=$&read_start to=$&read_stop
let read_start = read_start + tck_period
let read_stop = read_stop + tck_period
meas tran test_vcas avg v(test) from=$&read_start to=$&read_stop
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

let iq_drv_ua = -1e6*force_drv
let iq_main_ua = -1e6*force_main
let vcas_v = test_vcas
let vb_main_v = test_vb_main
let vdet_v = test_vdet
let vdref_v = test_vdref

* replica against its stage, driver total over 50 and main total over 200
let drv_ma = 1e3*(drv_b - drv_a)
let main_ma = 1e3*(main_b - main_a)
let iq_drv_track_pct = abs(100*(0.05*iq_drv_ua/drv_ma - 1))
let iq_main_track_pct = abs(100*(0.2*iq_main_ua/main_ma - 1))

let fails = (iq_drv_ua lt iq_drv_min) + (iq_drv_ua gt iq_drv_max)
let fails = fails + (iq_main_ua lt iq_main_min) + (iq_main_ua gt iq_main_max)
let fails = fails + (vcas_v lt vcas_min) + (vcas_v gt vcas_max)
let fails = fails + (vb_main_v lt vb_main_min) + (vb_main_v gt vb_main_max)
let vdet_drop = supply_v - vdet_v
let vdref_drop = supply_v - vdref_v
let fails = fails + (vdet_drop lt vdet_drop_min) + (vdet_drop gt vdet_drop_max)
let fails = fails + (vdref_drop lt vdref_drop_min) + (vdref_drop gt vdref_drop_max)

echo "iq_drv_ua = $&iq_drv_ua"
echo "iq_main_ua = $&iq_main_ua"
echo "vcas_v = $&vcas_v"
echo "vb_main_v = $&vb_main_v"
echo "vdet_v = $&vdet_v"
echo "vdref_v = $&vdref_v"
echo "drv_ma = $&drv_ma"
echo "main_ma = $&main_ma"
echo "iq_drv_track_pct = $&iq_drv_track_pct"
echo "iq_main_track_pct = $&iq_main_track_pct"
echo "fails = $&fails"
.endc

.end
