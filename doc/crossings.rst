Range crossings
===============

Each block's shortest bench is run once where the supply, temperature and process
extremes cross, and where the passives sit at the opposite extreme to the
transistors. The figures below are written by scripts/crossings.py (``make
crossings``) from ``signoff sim`` runs of the schematic on 2026-12-25.
The file is generated, so edit the script rather than the table. The limits are the
specification's, judged here at corners that it does not name, so a miss is a
finding rather than a sign-off result.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ss_cold
     - ss
     - 1.08
     - 0
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 70
     - bcs
   * - ss_bcs
     - ss
     - 1.2
     - 27
     - bcs
   * - ff_wcs
     - ff
     - 1.2
     - 27
     - wcs

ac
--

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Value
     - Limit
     - Status
   * - ss_cold
     - fc_code0_hz
     - 0.8748
     - 
     - no limit
   * - ss_cold
     - fc_code1_hz
     - 2.6
     - 
     - no limit
   * - ss_cold
     - fc_code2_hz
     - 6.852
     - 
     - no limit
   * - ss_cold
     - fc_code3_hz
     - 20.09
     - 
     - no limit
   * - ss_cold
     - fc_code4_hz
     - 51.08
     - 
     - no limit
   * - ss_cold
     - fc_ratio
     - 58.39
     - at least 50
     - met
   * - ss_cold
     - fc_mid_vs_typ
     - 0.9534
     - 0.5 to 2
     - met
   * - ss_cold
     - passband_db
     - -0.1615
     - at least -1
     - met
   * - ss_cold
     - fc_error_pct
     - 20.18
     - at most 20 (tt only)
     - MISSED
   * - ss_cold
     - fc_step_min
     - 2.543
     - at least 1.5
     - met
   * - ss_cold
     - replica_vds_lowest_v
     - 0.486
     - 
     - no limit
   * - ss_cold
     - gate_line_highest_v
     - 0.5946
     - 
     - no limit
   * - ss_cold
     - feed_headroom_highest_v
     - 0.1135
     - 
     - no limit
   * - ss_cold
     - va_rest_mv
     - 0.01522
     - at most 2
     - met
   * - ss_cold
     - v_iref_mv
     - 499.4
     - 
     - no limit
   * - ss_cold
     - i_code0_na
     - 0.9925
     - 
     - no limit
   * - ss_cold
     - i_code1_na
     - 2.975
     - 
     - no limit
   * - ss_cold
     - i_code2_na
     - 7.925
     - 
     - no limit
   * - ss_cold
     - i_code3_na
     - 23.7
     - 
     - no limit
   * - ss_cold
     - i_code4_na
     - 62.17
     - 
     - no limit
   * - ff_hot_low
     - fc_code0_hz
     - 1.114
     - 
     - no limit
   * - ff_hot_low
     - fc_code1_hz
     - 3.121
     - 
     - no limit
   * - ff_hot_low
     - fc_code2_hz
     - 8.149
     - 
     - no limit
   * - ff_hot_low
     - fc_code3_hz
     - 23.85
     - 
     - no limit
   * - ff_hot_low
     - fc_code4_hz
     - 61.27
     - 
     - no limit
   * - ff_hot_low
     - fc_ratio
     - 55.02
     - at least 50
     - met
   * - ff_hot_low
     - fc_mid_vs_typ
     - 1.134
     - 0.5 to 2
     - met
   * - ff_hot_low
     - passband_db
     - -0.1875
     - at least -1
     - met
   * - ff_hot_low
     - fc_error_pct
     - 11.37
     - at most 20 (tt only)
     - met
   * - ff_hot_low
     - fc_step_min
     - 2.569
     - at least 1.5
     - met
   * - ff_hot_low
     - replica_vds_lowest_v
     - 0.09144
     - 
     - no limit
   * - ff_hot_low
     - gate_line_highest_v
     - 0.3794
     - 
     - no limit
   * - ff_hot_low
     - feed_headroom_highest_v
     - 0.4691
     - 
     - no limit
   * - ff_hot_low
     - va_rest_mv
     - 1.451
     - at most 2
     - met
   * - ff_hot_low
     - v_iref_mv
     - 87.95
     - 
     - no limit
   * - ff_hot_low
     - i_code0_na
     - 1.077
     - 
     - no limit
   * - ff_hot_low
     - i_code1_na
     - 3.255
     - 
     - no limit
   * - ff_hot_low
     - i_code2_na
     - 8.72
     - 
     - no limit
   * - ff_hot_low
     - i_code3_na
     - 26.19
     - 
     - no limit
   * - ff_hot_low
     - i_code4_na
     - 69.78
     - 
     - no limit
   * - ss_bcs
     - fc_code0_hz
     - 0.99
     - 
     - no limit
   * - ss_bcs
     - fc_code1_hz
     - 2.941
     - 
     - no limit
   * - ss_bcs
     - fc_code2_hz
     - 7.749
     - 
     - no limit
   * - ss_bcs
     - fc_code3_hz
     - 22.8
     - 
     - no limit
   * - ss_bcs
     - fc_code4_hz
     - 58.95
     - 
     - no limit
   * - ss_bcs
     - fc_ratio
     - 59.54
     - at least 50
     - met
   * - ss_bcs
     - fc_mid_vs_typ
     - 1.078
     - 0.5 to 2
     - met
   * - ss_bcs
     - passband_db
     - -0.1875
     - at least -1
     - met
   * - ss_bcs
     - fc_error_pct
     - 7.887
     - at most 20 (tt only)
     - met
   * - ss_bcs
     - fc_step_min
     - 2.585
     - at least 1.5
     - met
   * - ss_bcs
     - replica_vds_lowest_v
     - 0.4252
     - 
     - no limit
   * - ss_bcs
     - gate_line_highest_v
     - 0.568
     - 
     - no limit
   * - ss_bcs
     - feed_headroom_highest_v
     - 0.2797
     - 
     - no limit
   * - ss_bcs
     - va_rest_mv
     - 0.004733
     - at most 2
     - met
   * - ss_bcs
     - v_iref_mv
     - 448.3
     - 
     - no limit
   * - ss_bcs
     - i_code0_na
     - 0.9952
     - 
     - no limit
   * - ss_bcs
     - i_code1_na
     - 2.984
     - 
     - no limit
   * - ss_bcs
     - i_code2_na
     - 7.956
     - 
     - no limit
   * - ss_bcs
     - i_code3_na
     - 23.87
     - 
     - no limit
   * - ss_bcs
     - i_code4_na
     - 63.63
     - 
     - no limit
   * - ff_wcs
     - fc_code0_hz
     - 0.8848
     - 
     - no limit
   * - ff_wcs
     - fc_code1_hz
     - 2.595
     - 
     - no limit
   * - ff_wcs
     - fc_code2_hz
     - 6.817
     - 
     - no limit
   * - ff_wcs
     - fc_code3_hz
     - 20
     - 
     - no limit
   * - ff_wcs
     - fc_code4_hz
     - 51.64
     - 
     - no limit
   * - ff_wcs
     - fc_ratio
     - 58.37
     - at least 50
     - met
   * - ff_wcs
     - fc_mid_vs_typ
     - 0.9486
     - 0.5 to 2
     - met
   * - ff_wcs
     - passband_db
     - -0.1615
     - at least -1
     - met
   * - ff_wcs
     - fc_error_pct
     - 19.31
     - at most 20 (tt only)
     - met
   * - ff_wcs
     - fc_step_min
     - 2.583
     - at least 1.5
     - met
   * - ff_wcs
     - replica_vds_lowest_v
     - 0.1724
     - 
     - no limit
   * - ff_wcs
     - gate_line_highest_v
     - 0.4221
     - 
     - no limit
   * - ff_wcs
     - feed_headroom_highest_v
     - 0.5319
     - 
     - no limit
   * - ff_wcs
     - va_rest_mv
     - 0.3279
     - at most 2
     - met
   * - ff_wcs
     - v_iref_mv
     - 153.6
     - 
     - no limit
   * - ff_wcs
     - i_code0_na
     - 1.002
     - 
     - no limit
   * - ff_wcs
     - i_code1_na
     - 2.997
     - 
     - no limit
   * - ff_wcs
     - i_code2_na
     - 7.989
     - 
     - no limit
   * - ff_wcs
     - i_code3_na
     - 23.96
     - 
     - no limit
   * - ff_wcs
     - i_code4_na
     - 63.9
     - 
     - no limit

servo
-----

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Value
     - Limit
     - Status
   * - ss_cold
     - ugf_run_low_hz
     - 1.943e+05
     - 
     - no limit
   * - ss_cold
     - phase_run_low_deg
     - -96.5
     - 
     - no limit
   * - ss_cold
     - pm_run_low_deg
     - 83.5
     - 
     - no limit
   * - ss_cold
     - ugf_run_high_hz
     - 1.598e+05
     - 
     - no limit
   * - ss_cold
     - phase_run_high_deg
     - -111.7
     - 
     - no limit
   * - ss_cold
     - pm_run_high_deg
     - 68.34
     - 
     - no limit
   * - ff_hot_low
     - ugf_run_low_hz
     - 2.048e+05
     - 
     - no limit
   * - ff_hot_low
     - phase_run_low_deg
     - -95.67
     - 
     - no limit
   * - ff_hot_low
     - pm_run_low_deg
     - 84.33
     - 
     - no limit
   * - ff_hot_low
     - ugf_run_high_hz
     - 1.864e+05
     - 
     - no limit
   * - ff_hot_low
     - phase_run_high_deg
     - -106.1
     - 
     - no limit
   * - ff_hot_low
     - pm_run_high_deg
     - 73.92
     - 
     - no limit
   * - ss_bcs
     - ugf_run_low_hz
     - 2.151e+05
     - 
     - no limit
   * - ss_bcs
     - phase_run_low_deg
     - -97.19
     - 
     - no limit
   * - ss_bcs
     - pm_run_low_deg
     - 82.81
     - 
     - no limit
   * - ss_bcs
     - ugf_run_high_hz
     - 1.835e+05
     - 
     - no limit
   * - ss_bcs
     - phase_run_high_deg
     - -112.6
     - 
     - no limit
   * - ss_bcs
     - pm_run_high_deg
     - 67.37
     - 
     - no limit
   * - ff_wcs
     - ugf_run_low_hz
     - 1.807e+05
     - 
     - no limit
   * - ff_wcs
     - phase_run_low_deg
     - -95.82
     - 
     - no limit
   * - ff_wcs
     - pm_run_low_deg
     - 84.18
     - 
     - no limit
   * - ff_wcs
     - ugf_run_high_hz
     - 1.582e+05
     - 
     - no limit
   * - ff_wcs
     - phase_run_high_deg
     - -109.3
     - 
     - no limit
   * - ff_wcs
     - pm_run_high_deg
     - 70.74
     - 
     - no limit

Messages from the runs:

- ``ss_cold: pm_deg=68.343..83.504``
- ``ff_hot_low: pm_deg=73.924..84.326``
- ``ss_bcs: pm_deg=67.373..82.814``
- ``ff_wcs: pm_deg=70.741..84.18``

offset
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Value
     - Limit
     - Status
   * - ss_cold
     - va_mv (mean plus 3 sigma of 30 samples)
     - 4.713
     - at most 15 (tt, ss_cold, ff_hot only)
     - met
   * - ff_hot_low
     - va_mv (mean plus 3 sigma of 30 samples)
     - 5.07
     - at most 15 (tt, ss_cold, ff_hot only)
     - met
   * - ss_bcs
     - va_mv (mean plus 3 sigma of 30 samples)
     - 4.431
     - at most 15 (tt, ss_cold, ff_hot only)
     - met
   * - ff_wcs
     - va_mv (mean plus 3 sigma of 30 samples)
     - 4.303
     - at most 15 (tt, ss_cold, ff_hot only)
     - met

startup
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Value
     - Limit
     - Status
   * - ss_cold
     - settle_us
     - 18.35
     - at most 30
     - met
   * - ss_cold
     - idd_final_na
     - 424.8
     - 
     - no limit
   * - ff_hot_low
     - settle_us
     - 10.59
     - at most 30
     - met
   * - ff_hot_low
     - idd_final_na
     - 646.9
     - 
     - no limit
   * - ss_bcs
     - settle_us
     - 16.48
     - at most 30
     - met
   * - ss_bcs
     - idd_final_na
     - 438.5
     - 
     - no limit
   * - ff_wcs
     - settle_us
     - 5.793
     - at most 30
     - met
   * - ff_wcs
     - idd_final_na
     - 496.7
     - 
     - no limit

pdown
-----

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Value
     - Limit
     - Status
   * - ss_cold
     - idd_avg
     - -2.034e-10
     - 
     - no limit
   * - ss_cold
     - logic_avg
     - 6.453e-11
     - 
     - no limit
   * - ss_cold
     - core_avg
     - 1.389e-10
     - 
     - no limit
   * - ss_cold
     - iref_pin_v
     - 0.4994
     - 
     - no limit
   * - ss_cold
     - vb_pdown_v
     - 0.3103
     - 
     - no limit
   * - ss_cold
     - idd_na
     - 0.2034
     - at most 20
     - met
   * - ss_cold
     - pdown_logic_na
     - 0.06453
     - 
     - no limit
   * - ss_cold
     - pdown_core_na
     - 0.1389
     - 
     - no limit
   * - ff_hot_low
     - idd_avg
     - -8.327e-09
     - 
     - no limit
   * - ff_hot_low
     - logic_avg
     - 1.824e-09
     - 
     - no limit
   * - ff_hot_low
     - core_avg
     - 6.502e-09
     - 
     - no limit
   * - ff_hot_low
     - iref_pin_v
     - 0.08733
     - 
     - no limit
   * - ff_hot_low
     - vb_pdown_v
     - 0.0001582
     - 
     - no limit
   * - ff_hot_low
     - idd_na
     - 8.327
     - at most 20
     - met
   * - ff_hot_low
     - pdown_logic_na
     - 1.824
     - 
     - no limit
   * - ff_hot_low
     - pdown_core_na
     - 6.502
     - 
     - no limit
   * - ss_bcs
     - idd_avg
     - -2.341e-10
     - 
     - no limit
   * - ss_bcs
     - logic_avg
     - 8.394e-11
     - 
     - no limit
   * - ss_bcs
     - core_avg
     - 1.501e-10
     - 
     - no limit
   * - ss_bcs
     - iref_pin_v
     - 0.4484
     - 
     - no limit
   * - ss_bcs
     - vb_pdown_v
     - 0.007086
     - 
     - no limit
   * - ss_bcs
     - idd_na
     - 0.2341
     - at most 20
     - met
   * - ss_bcs
     - pdown_logic_na
     - 0.08394
     - 
     - no limit
   * - ss_bcs
     - pdown_core_na
     - 0.1502
     - 
     - no limit
   * - ff_wcs
     - idd_avg
     - -2.717e-09
     - 
     - no limit
   * - ff_wcs
     - logic_avg
     - 9.264e-10
     - 
     - no limit
   * - ff_wcs
     - core_avg
     - 1.79e-09
     - 
     - no limit
   * - ff_wcs
     - iref_pin_v
     - 0.1533
     - 
     - no limit
   * - ff_wcs
     - vb_pdown_v
     - 0.0002315
     - 
     - no limit
   * - ff_wcs
     - idd_na
     - 2.717
     - at most 20
     - met
   * - ff_wcs
     - pdown_logic_na
     - 0.9264
     - 
     - no limit
   * - ff_wcs
     - pdown_core_na
     - 1.79
     - 
     - no limit

seq_tran
--------

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Value
     - Limit
     - Status
   * - ss_cold
     - boost_rise
     - 5.012e-07
     - 
     - no limit
   * - ss_cold
     - boost_fall
     - 6.45e-05
     - 
     - no limit
   * - ss_cold
     - bias_rise
     - 3.25e-05
     - 
     - no limit
   * - ss_cold
     - bias_fall
     - 6.45e-05
     - 
     - no limit
   * - ss_cold
     - ready_rise
     - 9.65e-05
     - 
     - no limit
   * - ss_cold
     - boost_cycles
     - 64
     - 
     - no limit
   * - ss_cold
     - ready_cycles
     - 96
     - 
     - no limit
   * - ss_cold
     - br3_in_boost
     - 1.08
     - 
     - no limit
   * - ss_cold
     - br2_in_settle
     - 1.08
     - 
     - no limit
   * - ss_cold
     - br3_in_settle
     - 2.214e-09
     - 
     - no limit
   * - ss_cold
     - br4_code_step
     - 5.391e-10
     - 
     - no limit
   * - ss_cold
     - outputs_low_start
     - 0.0001326
     - 
     - no limit
   * - ss_cold
     - outputs_low_end
     - 0.0002689
     - 
     - no limit
   * - ss_cold
     - reset_release
     - 2.24e-08
     - 
     - no limit
   * - ss_cold
     - vddl_settle
     - 1.065e-07
     - 
     - no limit
   * - ss_cold
     - vddl_off
     - 3.495e-08
     - 
     - no limit
   * - ss_cold
     - vddl_min
     - 1.01
     - 
     - no limit
   * - ss_cold
     - vddl_droop
     - 0.07042
     - 
     - no limit
   * - ss_cold
     - vddl_run
     - 1.079
     - 
     - no limit
   * - ss_cold
     - header_drop
     - 0.0009596
     - 
     - no limit
   * - ss_cold
     - i_run
     - 2.503e-07
     - 
     - no limit
   * - ss_cold
     - i_supply_peak
     - 0.0001116
     - 
     - no limit
   * - ss_cold
     - i_standby
     - 2.517e-11
     - 
     - no limit
   * - ss_cold
     - i_standby_start
     - 2.205e-11
     - 
     - no limit
   * - ff_hot_low
     - boost_rise
     - 5.008e-07
     - 
     - no limit
   * - ff_hot_low
     - boost_fall
     - 6.45e-05
     - 
     - no limit
   * - ff_hot_low
     - bias_rise
     - 3.25e-05
     - 
     - no limit
   * - ff_hot_low
     - bias_fall
     - 6.45e-05
     - 
     - no limit
   * - ff_hot_low
     - ready_rise
     - 9.65e-05
     - 
     - no limit
   * - ff_hot_low
     - boost_cycles
     - 64
     - 
     - no limit
   * - ff_hot_low
     - ready_cycles
     - 96
     - 
     - no limit
   * - ff_hot_low
     - br3_in_boost
     - 1.079
     - 
     - no limit
   * - ff_hot_low
     - br2_in_settle
     - 1.079
     - 
     - no limit
   * - ff_hot_low
     - br3_in_settle
     - 2.723e-06
     - 
     - no limit
   * - ff_hot_low
     - br4_code_step
     - 3.246e-10
     - 
     - no limit
   * - ff_hot_low
     - outputs_low_start
     - 0.0001305
     - 
     - no limit
   * - ff_hot_low
     - outputs_low_end
     - 0.0002329
     - 
     - no limit
   * - ff_hot_low
     - reset_release
     - 2.491e-08
     - 
     - no limit
   * - ff_hot_low
     - vddl_settle
     - 1.133e-07
     - 
     - no limit
   * - ff_hot_low
     - vddl_off
     - 2.868e-08
     - 
     - no limit
   * - ff_hot_low
     - vddl_min
     - 1.005
     - 
     - no limit
   * - ff_hot_low
     - vddl_droop
     - 0.07461
     - 
     - no limit
   * - ff_hot_low
     - vddl_run
     - 1.078
     - 
     - no limit
   * - ff_hot_low
     - header_drop
     - 0.002067
     - 
     - no limit
   * - ff_hot_low
     - i_run
     - 5.432e-07
     - 
     - no limit
   * - ff_hot_low
     - i_supply_peak
     - 0.0001708
     - 
     - no limit
   * - ff_hot_low
     - i_standby
     - 1.811e-09
     - 
     - no limit
   * - ff_hot_low
     - i_standby_start
     - 1.821e-09
     - 
     - no limit
   * - ss_bcs
     - boost_rise
     - 5.01e-07
     - 
     - no limit
   * - ss_bcs
     - boost_fall
     - 6.45e-05
     - 
     - no limit
   * - ss_bcs
     - bias_rise
     - 3.25e-05
     - 
     - no limit
   * - ss_bcs
     - bias_fall
     - 6.45e-05
     - 
     - no limit
   * - ss_bcs
     - ready_rise
     - 9.65e-05
     - 
     - no limit
   * - ss_bcs
     - boost_cycles
     - 64
     - 
     - no limit
   * - ss_bcs
     - ready_cycles
     - 96
     - 
     - no limit
   * - ss_bcs
     - br3_in_boost
     - 1.2
     - 
     - no limit
   * - ss_bcs
     - br2_in_settle
     - 1.2
     - 
     - no limit
   * - ss_bcs
     - br3_in_settle
     - 6.19e-09
     - 
     - no limit
   * - ss_bcs
     - br4_code_step
     - 4.09e-10
     - 
     - no limit
   * - ss_bcs
     - outputs_low_start
     - 0.0001228
     - 
     - no limit
   * - ss_bcs
     - outputs_low_end
     - 0.0002478
     - 
     - no limit
   * - ss_bcs
     - reset_release
     - 2.086e-08
     - 
     - no limit
   * - ss_bcs
     - vddl_settle
     - 9.886e-08
     - 
     - no limit
   * - ss_bcs
     - vddl_off
     - 2.975e-08
     - 
     - no limit
   * - ss_bcs
     - vddl_min
     - 1.121
     - 
     - no limit
   * - ss_bcs
     - vddl_droop
     - 0.07948
     - 
     - no limit
   * - ss_bcs
     - vddl_run
     - 1.199
     - 
     - no limit
   * - ss_bcs
     - header_drop
     - 0.001022
     - 
     - no limit
   * - ss_bcs
     - i_run
     - 2.854e-07
     - 
     - no limit
   * - ss_bcs
     - i_supply_peak
     - 0.0001537
     - 
     - no limit
   * - ss_bcs
     - i_standby
     - 6.219e-11
     - 
     - no limit
   * - ss_bcs
     - i_standby_start
     - 6.028e-11
     - 
     - no limit
   * - ff_wcs
     - boost_rise
     - 5.006e-07
     - 
     - no limit
   * - ff_wcs
     - boost_fall
     - 6.45e-05
     - 
     - no limit
   * - ff_wcs
     - bias_rise
     - 3.25e-05
     - 
     - no limit
   * - ff_wcs
     - bias_fall
     - 6.45e-05
     - 
     - no limit
   * - ff_wcs
     - ready_rise
     - 9.65e-05
     - 
     - no limit
   * - ff_wcs
     - boost_cycles
     - 64
     - 
     - no limit
   * - ff_wcs
     - ready_cycles
     - 96
     - 
     - no limit
   * - ff_wcs
     - br3_in_boost
     - 1.2
     - 
     - no limit
   * - ff_wcs
     - br2_in_settle
     - 1.2
     - 
     - no limit
   * - ff_wcs
     - br3_in_settle
     - 4.974e-07
     - 
     - no limit
   * - ff_wcs
     - br4_code_step
     - 2.692e-10
     - 
     - no limit
   * - ff_wcs
     - outputs_low_start
     - 0.0001189
     - 
     - no limit
   * - ff_wcs
     - outputs_low_end
     - 0.0002296
     - 
     - no limit
   * - ff_wcs
     - reset_release
     - 2.035e-08
     - 
     - no limit
   * - ff_wcs
     - vddl_settle
     - 9.366e-08
     - 
     - no limit
   * - ff_wcs
     - vddl_off
     - 2.339e-08
     - 
     - no limit
   * - ff_wcs
     - vddl_min
     - 1.118
     - 
     - no limit
   * - ff_wcs
     - vddl_droop
     - 0.08205
     - 
     - no limit
   * - ff_wcs
     - vddl_run
     - 1.199
     - 
     - no limit
   * - ff_wcs
     - header_drop
     - 0.00141
     - 
     - no limit
   * - ff_wcs
     - i_run
     - 4.425e-07
     - 
     - no limit
   * - ff_wcs
     - i_supply_peak
     - 0.0002329
     - 
     - no limit
   * - ff_wcs
     - i_standby
     - 8.607e-10
     - 
     - no limit
   * - ff_wcs
     - i_standby_start
     - 9.126e-10
     - 
     - no limit

splitter_op
-----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Value
     - Limit
     - Status
   * - ss_cold
     - i_code0_na
     - 0.9937
     - 
     - no limit
   * - ss_cold
     - i_code1_na
     - 2.98
     - 
     - no limit
   * - ss_cold
     - i_code2_na
     - 7.947
     - 
     - no limit
   * - ss_cold
     - i_code3_na
     - 23.84
     - 
     - no limit
   * - ss_cold
     - i_code4_na
     - 63.58
     - 
     - no limit
   * - ss_cold
     - code_ratio
     - 63.98
     - 
     - no limit
   * - ss_cold
     - v_iref_mv
     - 499.4
     - 
     - no limit
   * - ss_cold
     - v_vn_mv
     - 234.8
     - 
     - no limit
   * - ss_cold
     - i_off_na
     - 0.02383
     - 
     - no limit
   * - ff_hot_low
     - i_code0_na
     - 1.073
     - 
     - no limit
   * - ff_hot_low
     - i_code1_na
     - 3.251
     - 
     - no limit
   * - ff_hot_low
     - i_code2_na
     - 8.717
     - 
     - no limit
   * - ff_hot_low
     - i_code3_na
     - 26.19
     - 
     - no limit
   * - ff_hot_low
     - i_code4_na
     - 69.78
     - 
     - no limit
   * - ff_hot_low
     - code_ratio
     - 65.04
     - 
     - no limit
   * - ff_hot_low
     - v_iref_mv
     - 87.95
     - 
     - no limit
   * - ff_hot_low
     - v_vn_mv
     - 41.9
     - 
     - no limit
   * - ff_hot_low
     - i_off_na
     - 1.034
     - 
     - no limit
   * - ss_bcs
     - i_code0_na
     - 0.9954
     - 
     - no limit
   * - ss_bcs
     - i_code1_na
     - 2.985
     - 
     - no limit
   * - ss_bcs
     - i_code2_na
     - 7.957
     - 
     - no limit
   * - ss_bcs
     - i_code3_na
     - 23.87
     - 
     - no limit
   * - ss_bcs
     - i_code4_na
     - 63.65
     - 
     - no limit
   * - ss_bcs
     - code_ratio
     - 63.95
     - 
     - no limit
   * - ss_bcs
     - v_iref_mv
     - 448.3
     - 
     - no limit
   * - ss_bcs
     - v_vn_mv
     - 210.4
     - 
     - no limit
   * - ss_bcs
     - i_off_na
     - 0.0416
     - 
     - no limit
   * - ff_wcs
     - i_code0_na
     - 1.002
     - 
     - no limit
   * - ff_wcs
     - i_code1_na
     - 2.997
     - 
     - no limit
   * - ff_wcs
     - i_code2_na
     - 7.989
     - 
     - no limit
   * - ff_wcs
     - i_code3_na
     - 23.96
     - 
     - no limit
   * - ff_wcs
     - i_code4_na
     - 63.9
     - 
     - no limit
   * - ff_wcs
     - code_ratio
     - 63.79
     - 
     - no limit
   * - ff_wcs
     - v_iref_mv
     - 153.6
     - 
     - no limit
   * - ff_wcs
     - v_vn_mv
     - 72.22
     - 
     - no limit
   * - ff_wcs
     - i_off_na
     - 0.4158
     - 
     - no limit

gateloop
--------

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Value
     - Limit
     - Status
   * - ss_cold
     - ugf_low_hz
     - 7034
     - 
     - no limit
   * - ss_cold
     - phase_low_deg
     - -91.59
     - 
     - no limit
   * - ss_cold
     - pm_low_deg
     - 88.41
     - at least 45
     - met
   * - ss_cold
     - ugf_high_hz
     - 2.355e+05
     - 
     - no limit
   * - ss_cold
     - phase_high_deg
     - -112.5
     - 
     - no limit
   * - ss_cold
     - pm_high_deg
     - 67.5
     - at least 45
     - met
   * - ss_cold
     - ugf_boost_alone_hz
     - 3.343e+05
     - 
     - no limit
   * - ss_cold
     - phase_alone_deg
     - -101.9
     - 
     - no limit
   * - ss_cold
     - pm_boost_alone_deg
     - 78.12
     - at least 45
     - met
   * - ss_cold
     - ugf_boost_hz
     - 3.754e+05
     - 
     - no limit
   * - ss_cold
     - phase_boost_deg
     - -103.1
     - 
     - no limit
   * - ss_cold
     - pm_boost_deg
     - 76.86
     - at least 45
     - met
   * - ff_hot_low
     - ugf_low_hz
     - 7086
     - 
     - no limit
   * - ff_hot_low
     - phase_low_deg
     - -88.05
     - 
     - no limit
   * - ff_hot_low
     - pm_low_deg
     - 91.95
     - at least 45
     - met
   * - ff_hot_low
     - ugf_high_hz
     - 3.103e+05
     - 
     - no limit
   * - ff_hot_low
     - phase_high_deg
     - -114.2
     - 
     - no limit
   * - ff_hot_low
     - pm_high_deg
     - 65.85
     - at least 45
     - met
   * - ff_hot_low
     - ugf_boost_alone_hz
     - 3.87e+05
     - 
     - no limit
   * - ff_hot_low
     - phase_alone_deg
     - -107.9
     - 
     - no limit
   * - ff_hot_low
     - pm_boost_alone_deg
     - 72.1
     - at least 45
     - met
   * - ff_hot_low
     - ugf_boost_hz
     - 4.191e+05
     - 
     - no limit
   * - ff_hot_low
     - phase_boost_deg
     - -108.8
     - 
     - no limit
   * - ff_hot_low
     - pm_boost_deg
     - 71.19
     - at least 45
     - met
   * - ss_bcs
     - ugf_low_hz
     - 7817
     - 
     - no limit
   * - ss_bcs
     - phase_low_deg
     - -91.94
     - 
     - no limit
   * - ss_bcs
     - pm_low_deg
     - 88.06
     - at least 45
     - met
   * - ss_bcs
     - ugf_high_hz
     - 2.799e+05
     - 
     - no limit
   * - ss_bcs
     - phase_high_deg
     - -118.2
     - 
     - no limit
   * - ss_bcs
     - pm_high_deg
     - 61.76
     - at least 45
     - met
   * - ss_bcs
     - ugf_boost_alone_hz
     - 4.001e+05
     - 
     - no limit
   * - ss_bcs
     - phase_alone_deg
     - -108.2
     - 
     - no limit
   * - ss_bcs
     - pm_boost_alone_deg
     - 71.8
     - at least 45
     - met
   * - ss_bcs
     - ugf_boost_hz
     - 4.409e+05
     - 
     - no limit
   * - ss_bcs
     - phase_boost_deg
     - -109.9
     - 
     - no limit
   * - ss_bcs
     - pm_boost_deg
     - 70.11
     - at least 45
     - met
   * - ff_wcs
     - ugf_low_hz
     - 6460
     - 
     - no limit
   * - ff_wcs
     - phase_low_deg
     - -91.38
     - 
     - no limit
   * - ff_wcs
     - pm_low_deg
     - 88.62
     - at least 45
     - met
   * - ff_wcs
     - ugf_high_hz
     - 2.515e+05
     - 
     - no limit
   * - ff_wcs
     - phase_high_deg
     - -115
     - 
     - no limit
   * - ff_wcs
     - pm_high_deg
     - 65.01
     - at least 45
     - met
   * - ff_wcs
     - ugf_boost_alone_hz
     - 3.463e+05
     - 
     - no limit
   * - ff_wcs
     - phase_alone_deg
     - -105.8
     - 
     - no limit
   * - ff_wcs
     - pm_boost_alone_deg
     - 74.15
     - at least 45
     - met
   * - ff_wcs
     - ugf_boost_hz
     - 3.738e+05
     - 
     - no limit
   * - ff_wcs
     - phase_boost_deg
     - -107.5
     - 
     - no limit
   * - ff_wcs
     - pm_boost_deg
     - 72.53
     - at least 45
     - met

Misses and failed runs in this table: 1.
