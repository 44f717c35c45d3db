# Test mode against planted die defects

Run by `make defects` on 2026-12-23 01:29 UTC from commit 2d881a4 (a -dirty suffix marks uncommitted changes outside results/), schematic. Each defect is a patch under tests/cases/defects applied to a copy of the project, and the testmode bench runs once at each corner with no mismatch. A defect is caught where at least one reading leaves its production limit.

| Defect | tt | ss_cold | ss_hot | ff_cold | Verdict |
|---|---|---|---|---|---|
| good_die | all within | all within | all within | all within | passes |
| clamp_reference_input_missing | idd_off_ma 22.85 mA; main_step_ma 5.19 mA; vcas_v 0.7227 V; iq_main_ua 22.36 uA; vb_main_v 1.728 V | idd_off_ma 21.85 mA; main_step_ma 5.038 mA; vcas_v 0.8105 V; iq_main_ua 21.82 uA; vb_main_v 1.587 V | idd_off_ma 21.19 mA; main_step_ma 3.853 mA; vcas_v 0.7084 V; iq_main_ua 17.54 uA; vb_main_v 1.586 V | idd_off_ma 25.38 mA; main_step_ma 7.223 mA; vcas_v 0.7178 V; iq_main_ua 29.73 uA; vb_main_v 1.871 V | caught at every corner |
| clamp_tail_missing | vcas_v 1.796 V | vcas_v 1.646 V | vcas_v 1.646 V | vcas_v 1.946 V | caught at every corner |
| clamp_vcas_input_missing | vcas_v 1.796 V | vcas_v 1.646 V | vcas_v 1.646 V | vcas_v 1.946 V | caught at every corner |
| detector_sense_half_missing | det_zero_mv 263.7 mV | det_zero_mv 225.8 mV | det_zero_mv 353.2 mV | det_zero_mv 192.9 mV | caught at every corner |
| detector_sense_missing | det_zero_mv 531 mV | det_zero_mv 455.6 mV | det_zero_mv 712.3 mV | det_zero_mv 388.2 mV | caught at every corner |
| driver_cascode_gate_grounded | drv_step_ma 8.155 mA | drv_step_ma 7.757 mA | drv_step_ma 8.042 mA | drv_step_ma 8.343 mA | caught at every corner |
| driver_cs_half_missing | drv_step_ma 8.155 mA | drv_step_ma 7.757 mA | drv_step_ma 8.042 mA | drv_step_ma 8.343 mA | caught at every corner |
| main_cascode_gate_grounded | idd_off_ma 17.91 mA; main_step_ma 0.00879 mA; vcas_v 0.5755 V; iq_main_ua 0.6451 uA; vb_main_v 1.758 V | idd_off_ma 16.87 mA; main_step_ma -0.1616 mA; vcas_v 0.5003 V; iq_main_ua 0.000618 uA; vb_main_v 1.616 V | idd_off_ma 22.75 mA; main_step_ma 5.186 mA; vcas_v 0.7828 V; iq_main_ua 24.57 uA; vb_main_v 1.533 V | idd_off_ma 18.23 mA; main_step_ma -0.171 mA; vcas_v 0.4065 V; iq_main_ua 0.0009242 uA; vb_main_v 1.912 V | caught at every corner |
| main_cs_half_missing | main_step_ma 14.27 mA | idd_off_ma 28.72 mA; main_step_ma 11.8 mA | idd_off_ma 29.23 mA; main_step_ma 11.78 mA | main_step_ma 14.59 mA | caught at every corner |
| main_cs_one_finger_missing | all within | all within | all within | all within | not seen, as expected of a DC screen |

Limits: idd_off_ma 32 to 56 mA; drv_step_ma 11 to 21 mA; main_step_ma 17 to 36 mA; vcas_v 1.14 to 1.2 V; iq_drv_ua 220 to 410 uA; iq_main_ua 85 to 190 uA; vb_main_v 0.45 to 0.75 V; det_zero_mv -20 to 20 mV; vdref_drop_v 0.3 to 0.9 V.
