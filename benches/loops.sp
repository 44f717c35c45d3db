* Kotix loops: bias start-up from a supply ramp, then steps on VCAS, VB_MAIN, VBG and VDD

.include ../circuit/kotix.sp

* event times
.param t_ramp = 0.5u
.param t_vcas = 4u
.param t_vbmain = 6.5u
.param t_vbg = 9u
.param t_vdd = 11.5u
.param t_end = 13u
.param t_on = 1.5u
.csparam t_ramp={t_ramp} t_vcas={t_vcas} t_vbmain={t_vbmain} t_vbg={t_vbg} t_vdd={t_vdd} t_end={t_end}

* VDD through 1 nH and 0.2 ohm: ramp from 0, then a 50 mV step with 10 ns edges
vvdd vdd_src 0 pwl(0 0 {t_ramp} {vdd} {t_vdd} {vdd} {t_vdd + 10n} {vdd + 0.05})
rvdd vdd_src vdd_feed 0.2
lvdd vdd_feed vdd 1n
vvddd vddd_src 0 pwl(0 0 {t_ramp} 0 {t_ramp + 0.1u} {vddd})
rvddd vddd_src vddd 1
iiref vdd iref 50u

* VSS through the package
rvss vss vss_pkg 0.05
lvss vss_pkg 0 0.2n

* logic held in reset
vsel sel_src 0 0
rsel0 sel_src sel0 1k
rsel1 sel_src sel1 1k
rsel2 sel_src sel2 1k
rsel3 sel_src sel3 1k
rsel4 sel_src sel4 1k
rsel5 sel_src sel5 1k
rdrv_off sel_src drv_off 1k
rmain_off sel_src main_off 1k

rrfin rfin 0 50
rload rfout 0 50
ctest test vss 2p

* test currents through 1 Mohm with 10 ns edges, each on for 1.5 us: about 4 uA into VCAS, 2.4 uA into
* VB_MAIN and 4 uA into VBG
vstep_vcas kick_vcas 0 pulse(0 5 {t_vcas} 10n 10n {t_on} 1)
rstep_vcas kick_vcas xkotix.vcas 1meg
vstep_vbmain kick_vbmain 0 pulse(0 3 {t_vbmain} 10n 10n {t_on} 1)
rstep_vbmain kick_vbmain xkotix.vb_main 1meg
vstep_vbg kick_vbg 0 pulse(0 5 {t_vbg} 10n 10n {t_on} 1)
rstep_vbg kick_vbg xkotix.xbias.vbg 1meg

xkotix rfin rfout vdd vddd vss iref test sel0 sel1 sel2 sel3 sel4 sel5 drv_off main_off 0 0 kotix

* The operating point is solved with VDD at 0, so the run starts as at power-up with only IREF's own
* diode charged. Started with uic instead, the kit's pnp fails its first time step at ss_cold.
.option method=gear
.control
save v(xkotix.vcas) v(xkotix.vb_main) v(xkotix.vb_drv) v(xkotix.vcasd) v(xkotix.xbias.vref)
+ v(xkotix.xbias.main_mid) v(xkotix.xbias.vbg)
tran 1n $&t_end 0 5n

* start-up: last time each node leaves a 1 % band around its value just before the VCAS step
let t_set = t_vcas - 50n
meas tran vcas_rest find v(xkotix.vcas) at=$&t_set
meas tran vbmain_rest find v(xkotix.vb_main) at=$&t_set
meas tran vbdrv_rest find v(xkotix.vb_drv) at=$&t_set
meas tran vcasd_rest find v(xkotix.vcasd) at=$&t_set
meas tran vref_rest find v(xkotix.xbias.vref) at=$&t_set
meas tran mid_rest find v(xkotix.xbias.main_mid) at=$&t_set
let vcas_band = 0.01*vcas_rest
let vbmain_band = 0.01*vbmain_rest
let vbdrv_band = 0.01*vbdrv_rest
let vcasd_band = 0.01*vcasd_rest
let vcas_err = abs(v(xkotix.vcas) - vcas_rest)
let vbmain_err = abs(v(xkotix.vb_main) - vbmain_rest)
let vbdrv_err = abs(v(xkotix.vb_drv) - vbdrv_rest)
let vcasd_err = abs(v(xkotix.vcasd) - vcasd_rest)
meas tran t_vcas_in when vcas_err=$&vcas_band fall=last from=0 to=$&t_set
meas tran t_vbmain_in when vbmain_err=$&vbmain_band fall=last from=0 to=$&t_set
meas tran t_vbdrv_in when vbdrv_err=$&vbdrv_band fall=last from=0 to=$&t_set
meas tran t_vcasd_in when vcasd_err=$&vcasd_band fall=last from=0 to=$&t_set
meas tran vcas_peak_startup max v(xkotix.vcas) from=0 to=$&t_set

* VCAS step: overshoot against the new level, and the time to stay within 1 % of the step
let t_a = t_vcas + 1.4u
meas tran vcas_stepped find v(xkotix.vcas) at=$&t_a
meas tran vcas_step_peak max v(xkotix.vcas) from=$&t_vcas to=$&t_a
let vcas_step = vcas_stepped - vcas_rest
let vcas_step_band = 0.01*abs(vcas_step)
let vcas_step_err = abs(v(xkotix.vcas) - vcas_stepped)
meas tran t_vcas_step when vcas_step_err=$&vcas_step_band fall=last from=$&t_vcas to=$&t_a

* VB_MAIN step, the replica diode's own loop and the headroom trim
* Where the trim is active it takes the step back out, so the step that stays is a few percent of the
* excursion and 1 % of it is microvolts. There the band is 1 % of the excursion, and the overshoot is
* the swing past the final value once VB_MAIN is on its way back, against the excursion.
let t_b = t_vbmain - 50n
let t_c = t_vbmain + 1.4u
meas tran vbmain_before find v(xkotix.vb_main) at=$&t_b
meas tran vbmain_stepped find v(xkotix.vb_main) at=$&t_c
meas tran vbmain_step_peak max v(xkotix.vb_main) from=$&t_vbmain to=$&t_c
let vbmain_step = vbmain_stepped - vbmain_before
let vbmain_excursion = vbmain_step_peak - vbmain_before
let vbmain_step_band = 0.01*abs(vbmain_step)
let vbmain_step_swing = max(vbmain_step_peak - vbmain_stepped, 0)/abs(vbmain_step)
if abs(vbmain_step) lt 0.5*vbmain_excursion
  let vbmain_step_band = 0.01*vbmain_excursion
  let vbmain_halfway = vbmain_before + 0.5*vbmain_excursion
  meas tran t_vbmain_back when v(xkotix.vb_main)=$&vbmain_halfway fall=1 from=$&t_vbmain to=$&t_c
  meas tran vbmain_back_min min v(xkotix.vb_main) from=$&t_vbmain_back to=$&t_c
  let vbmain_step_swing = max(vbmain_stepped - vbmain_back_min, 0)/vbmain_excursion
end
let vbmain_step_err = abs(v(xkotix.vb_main) - vbmain_stepped)
meas tran t_vbmain_step when vbmain_step_err=$&vbmain_step_band fall=last from=$&t_vbmain to=$&t_c

* VBG kick, the bandgap's own loop: peak, return within 1 mV, and the undershoot that follows the peak
let t_f = t_vbg - 50n
let t_g = t_vbg + 1.4u
meas tran vbg_before find v(xkotix.xbias.vbg) at=$&t_f
meas tran vbg_kicked find v(xkotix.xbias.vbg) at=$&t_g
meas tran vbg_kick_max max v(xkotix.xbias.vbg) from=$&t_vbg to=$&t_g
meas tran vbg_kick_min min v(xkotix.xbias.vbg) from=$&t_vbg to=$&t_g
let vbg_kick_band = 1e-3
let vbg_kick_err = abs(v(xkotix.xbias.vbg) - vbg_kicked)
meas tran t_vbg_kick when vbg_kick_err=$&vbg_kick_band fall=last from=$&t_vbg to=$&t_g

* VDD step: line regulation at VREF, and VCAS kept under 1.18 V through it
let t_h = t_vdd - 50n
let t_e = t_end - 10n
meas tran vref_before find v(xkotix.xbias.vref) at=$&t_h
meas tran vref_after find v(xkotix.xbias.vref) at=$&t_e
meas tran vcas_vdd_max max v(xkotix.vcas) from=$&t_vdd to=$&t_e

* figures
let startup_vcas_us = 1e6*(t_vcas_in - t_ramp)
let startup_vbmain_us = 1e6*(t_vbmain_in - t_ramp)
let startup_vbdrv_us = 1e6*(t_vbdrv_in - t_ramp)
let startup_vcasd_us = 1e6*(t_vcasd_in - t_ramp)
let startup_max_us = max(max(startup_vcas_us, startup_vbmain_us), max(startup_vbdrv_us, startup_vcasd_us))
let startup_vcas_peak_v = vcas_peak_startup
let vcas_step_mv = 1e3*vcas_step
let vcas_step_settle_ns = 1e9*(t_vcas_step - t_vcas)
let vcas_step_overshoot_pct = 100*max(vcas_step_peak - vcas_stepped, 0)/abs(vcas_step)
let vbmain_step_mv = 1e3*vbmain_step
let vbmain_step_settle_ns = 1e9*(t_vbmain_step - t_vbmain)
let vbmain_step_overshoot_pct = 100*vbmain_step_swing
let vbg_kick_peak_mv = 1e3*(vbg_kick_max - vbg_before)
let vbg_kick_settle_ns = 1e9*(t_vbg_kick - t_vbg)
let vbg_kick_undershoot_pct = 100*max(vbg_kicked - vbg_kick_min, 0)/(vbg_kick_max - vbg_kicked)
let vref_vdd_shift_mv = 1e3*(vref_after - vref_before)
let vcas_vdd_peak_v = vcas_vdd_max
let loop_gap_mv = 1e3*(vbmain_rest - mid_rest)
echo "startup_vcas_us = $&startup_vcas_us"
echo "startup_vbmain_us = $&startup_vbmain_us"
echo "startup_vbdrv_us = $&startup_vbdrv_us"
echo "startup_vcasd_us = $&startup_vcasd_us"
echo "startup_max_us = $&startup_max_us"
echo "startup_vcas_peak_v = $&startup_vcas_peak_v"
echo "vcas_rest_v = $&vcas_rest"
echo "vcasd_rest_v = $&vcasd_rest"
echo "loop_gap_mv = $&loop_gap_mv"
echo "vcas_step_mv = $&vcas_step_mv"
echo "vcas_step_settle_ns = $&vcas_step_settle_ns"
echo "vcas_step_overshoot_pct = $&vcas_step_overshoot_pct"
echo "vbmain_step_mv = $&vbmain_step_mv"
echo "vbmain_step_settle_ns = $&vbmain_step_settle_ns"
echo "vbmain_step_overshoot_pct = $&vbmain_step_overshoot_pct"
echo "vbg_kick_peak_mv = $&vbg_kick_peak_mv"
echo "vbg_kick_settle_ns = $&vbg_kick_settle_ns"
echo "vbg_kick_undershoot_pct = $&vbg_kick_undershoot_pct"
echo "vref_vdd_shift_mv = $&vref_vdd_shift_mv"
echo "vcas_vdd_peak_v = $&vcas_vdd_peak_v"
.endc
.end
