# Test mode against planted die defects

Run by `make defects` on 2026-12-22 05:52 UTC from commit 6338898 (a -dirty suffix marks uncommitted changes outside results/), schematic. Each defect is a patch under tests/cases/defects applied to a copy of the project, and the testmode bench runs once at each corner with no mismatch. A defect is caught where at least one reading leaves its production limit.

| Defect | tt | ss_cold | ss_hot | ff_cold | Verdict |
|---|---|---|---|---|---|
| good_die | all within | all within | all within | all within | passes |
| clamp_reference_input_missing | idd_off_ma 23 mA; main_step_ma 5.08 mA; vcas_v 0.7218 V; iq_main_ua 22.12 uA; vb_main_v 1.768 V | idd_off_ma 21.86 mA; main_step_ma 4.817 mA; vcas_v 0.8083 V; iq_main_ua 21.07 uA; vb_main_v 1.622 V | idd_off_ma 21.29 mA; main_step_ma 3.72 mA; vcas_v 0.7066 V; iq_main_ua 17.14 uA; vb_main_v 1.623 V | idd_off_ma 25.6 mA; main_step_ma 7.17 mA; vcas_v 0.7178 V; iq_main_ua 29.75 uA; vb_main_v 1.911 V | caught at every corner |
| clamp_tail_missing | vcas_v 1.796 V | vcas_v 1.646 V | vcas_v 1.646 V | vcas_v 1.946 V | caught at every corner |
| clamp_vcas_input_missing | vcas_v 1.796 V | vcas_v 1.646 V | vcas_v 1.646 V | vcas_v 1.946 V | caught at every corner |
| detector_sense_half_missing | det_zero_mv 263.7 mV | det_zero_mv 225.8 mV | det_zero_mv 353.1 mV | det_zero_mv 192.9 mV | caught at every corner |
| detector_sense_missing | det_zero_mv 531 mV | det_zero_mv 455.4 mV | det_zero_mv 712.2 mV | det_zero_mv 388.2 mV | caught at every corner |
| driver_cascode_gate_grounded | idd_off_ma 38.6 mA; drv_step_ma 8.157 mA | idd_off_ma 36.89 mA; drv_step_ma 7.749 mA | idd_off_ma 38.01 mA; drv_step_ma 8.032 mA | drv_step_ma 8.344 mA | caught at every corner |
| driver_cs_half_missing | idd_off_ma 38.6 mA; drv_step_ma 8.157 mA | idd_off_ma 36.89 mA; drv_step_ma 7.749 mA | idd_off_ma 38.01 mA; drv_step_ma 8.032 mA | drv_step_ma 8.344 mA | caught at every corner |
| main_cascode_gate_grounded | idd_off_ma 18.06 mA; main_step_ma -0.05975 mA; vcas_v 0.5724 V; iq_main_ua 0.5948 uA; vb_main_v 1.794 V | idd_off_ma 17.01 mA; main_step_ma -0.2139 mA; vcas_v 0.4921 V; iq_main_ua 0.0004445 uA; vb_main_v 1.646 V | idd_off_ma 22.67 mA; main_step_ma 4.816 mA; vcas_v 0.7753 V; iq_main_ua 22.99 uA; vb_main_v 1.583 V | idd_off_ma 18.38 mA; main_step_ma -0.2301 mA; vcas_v 0.4065 V; iq_main_ua 0.0009144 uA; vb_main_v 1.945 V | caught at every corner |
| main_cs_half_missing | idd_off_ma 32.49 mA; main_step_ma 14.27 mA | idd_off_ma 30.99 mA; main_step_ma 13.66 mA | idd_off_ma 31.96 mA; main_step_ma 14.09 mA | idd_off_ma 33.31 mA; main_step_ma 14.59 mA | caught at every corner |
| main_cs_one_finger_missing | all within | all within | all within | all within | not seen, as expected of a DC screen |

Limits: idd_off_ma 39 to 53 mA; drv_step_ma 12 to 21 mA; main_step_ma 21 to 36 mA; vcas_v 1.14 to 1.2 V; iq_drv_ua 240 to 400 uA; iq_main_ua 95 to 190 uA; vb_main_v 0.45 to 0.75 V; det_zero_mv -20 to 20 mV; vdref_drop_v 0.3 to 0.9 V.
