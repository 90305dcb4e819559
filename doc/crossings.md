# Crossings

This file is written by `make crossings` (benches/crossings.py); edit the script, not this file.

The benches below ran on commit 6831ccd, and this record was written at 2026-12-24 15:40 UTC. They simulate the
schematics with the extracted ring, as `signoff sim` runs them. A row missed or a bench that failed here is a finding at a crossing, listed in
signoff/pending where it is not mended. The passives run uses a configuration that the script writes to
build/crossings/ from signoff/delmash.toml and the locked limits, with the resistor and capacitor corners
swapped against the transistors.

## ss, -40 C, 1.71 V (slow and cold)

Command: `signoff sim signoff/delmash.toml bias refbuf vforce pump_amp pump ring divider model noise --corner ss --at temp=-40 --at vdd=1.71 -j 3 --out build/crossings/slow_cold` (exit code 1).

Rows, worst over the run (signoff's table):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static phase error of detector and pump, worst mismatch sample, untrimmed | at most 120 | 142.1 | ps | ss temp=-40.0 vdd=1.71 sample 4 | 41.908 | 142.1 | missed on the schematic |
| Lock from reset release, band search and trim included | at most 20 | 14.86 | us | ss temp=-40.0 vdd=1.71 | 13.76 | 14.86 | met on the schematic |
| Relock to under 100 ps after a 2 % word change within a band | at most 3 | 1.47 | us | ss temp=-40.0 vdd=1.71 | 1.41 | 1.47 | met on the schematic |
| Loop bandwidth after trim | at least 1, at most 3 | 1.178 | MHz | ss temp=-40.0 vdd=1.71 | 1.178 | 1.848 | met on the schematic |
| Phase margin after trim | at least 50 | 62.42 | deg | ss temp=-40.0 vdd=1.71 | 62.42 | 63.36 | met on the schematic |
| Worst fractional spur near an integer word | at most -40 | -33.5 | dBc | ss temp=-40.0 vdd=1.71 | -33.5 | -33.5 | missed on the schematic (stretch) |
| Integrated jitter, 10 kHz to 50 MHz, estimate | at most 35 |  | ps |  |  |  | not measured |
| Lowest frequency of the slowest band | at most 0.6 | 0.23008 | GHz | ss temp=-40.0 vdd=1.71 | 0.23008 | 0.23008 | met on the schematic |
| Highest frequency of the fastest band | at least 1.2 | 1.4518 | GHz | ss temp=-40.0 vdd=1.71 | 1.4518 | 1.4518 | met on the schematic |
| Overlap of adjacent bands, as a share of the band step | at least 25 | 238.41 | % | ss temp=-40.0 vdd=1.71 | 238.41 | 238.41 | met on the schematic |
| Moduli 5 to 14 miscounted, from 0.5 GHz to the fastest ring frequency | at most 0 | 0 |  | ss temp=-40.0 vdd=1.71 | 0 | 0 | met on the schematic |
| Bias starts on a supply ramp, from zero charge | at least 1 | 1 |  | ss temp=-40.0 vdd=1.71 | 1 | 1 | met on the schematic |
| Chatter threshold of the reference buffer at the smallest input | at most 10 | 0.048335 | MHz | ss temp=-40.0 vdd=1.71 | 0.048335 | 0.048335 | met on the schematic |
| Forcing source settles vctrl within 1 mV in 32 reference cycles (DR7) | at most 320 | 261.37 | ns | ss temp=-40.0 vdd=1.71 | 261.37 | 261.37 | met on the schematic |
| Forcing error after 32 reference cycles (DR7) | at most 1 | 0.23219 | mV | ss temp=-40.0 vdd=1.71 | 0.23219 | 0.23219 | met on the schematic |
| Forcing tap at 0.95 V to vctrl, slow and cold crossing, within the model bench's bound (RR5) | at most 100 | 7.8473 | kOhm | ss temp=-40.0 vdd=1.71 | 7.8473 | 7.8473 | met on the schematic |
| Forcing source's leakage onto vctrl when off, fast and hot crossing at low supply (RR5) | at most 1 | 0.00645 | nA | ss temp=-40.0 vdd=1.71 | 0.00645 | 0.00645 | met on the schematic |
| Retimer setup margin on the ring's own edges, worst modulus, fastest and slowest ring (FL4) | at least 0 | 314.6 | ps | ss temp=-40.0 vdd=1.71 | 314.6 | 7642.2 | met on the schematic |
| Retimer hold margin on the ring's own edges, worst modulus, fastest and slowest ring (FL4) | at least 0 | 50 | ps | ss temp=-40.0 vdd=1.71 | 50 | 50.5 | met on the schematic |
| Feedback edges not launched by the ring edge after the divider output (FL4) | at most 0 | 0 |  | ss temp=-40.0 vdd=1.71 | 0 | 0 | met on the schematic |
| Band 0 at vctrl 1.1 V, the end of a band's reach, above the 1.2 GHz recount target (FL12) | at least 1.21 | 1.5621 | GHz | ss temp=-40.0 vdd=1.71 | 1.5621 | 1.5621 | met on the schematic |
| Pump dump node against vctrl, 0.35 V to vdd - 0.35 V, worst mismatch sample (DR12) | at most 5 | 4.666 | mV | ss temp=-40.0 vdd=1.71 sample 9 | 0.3382 | 4.666 | met on the schematic |
| Pump dump node against vctrl at the fast and hot crossing, worst mismatch sample (RR5) | at most 5 | 4.666 | mV | ss temp=-40.0 vdd=1.71 sample 9 | 0.3382 | 4.666 | met on the schematic |
| Replica amplifier step overshoot at 0.35 V, 0.85 V and vdd - 0.35 V (FL5) | at most 20 | 0.0070086 | % | ss temp=-40.0 vdd=1.71 | 0.0070086 | 0.0070086 | met on the schematic |
| Band 0 100 ns after every bank switch turns off at vctrl 0.85 V, against band 0 from a supply ramp | at least -0.1, at most 0.1 | 0.029317 | % | ss temp=-40.0 vdd=1.71 | 0.029317 | 0.029317 | met on the schematic |
| Pulse charges of the middle lock code against their interpolation from the range's ends (CR3, PC3) | at most 3 | 0.834 | % | ss temp=-40.0 vdd=1.71 | 0.834 | 0.834 | met on the schematic |
| Zero-error charge of the middle lock code against its interpolation, as static phase at 30 ps (PC3) | at most 5 | 1.58 | ps | ss temp=-40.0 vdd=1.71 | 1.58 | 1.58 | met on the schematic |
| Loop bandwidth after trim at tt | at least 1, at most 3 | 1.178 | MHz | ss temp=-40.0 vdd=1.71 | 1.178 | 1.848 | met on the schematic |
| Loop bandwidth after trim at ss | at least 1, at most 3 | 1.178 | MHz | ss temp=-40.0 vdd=1.71 | 1.178 | 1.848 | met on the schematic |
| Loop bandwidth after trim at ff | at least 1, at most 3 | 1.178 | MHz | ss temp=-40.0 vdd=1.71 | 1.178 | 1.848 | met on the schematic |
| Overlap of adjacent bands at tt, as a share of the band step | at least 25 | 238.41 | % | ss temp=-40.0 vdd=1.71 | 238.41 | 238.41 | met on the schematic |
| Overlap of adjacent bands at ss, as a share of the band step | at least 25 | 238.41 | % | ss temp=-40.0 vdd=1.71 | 238.41 | 238.41 | met on the schematic |
| Overlap of adjacent bands at ff, as a share of the band step | at least 25 | 238.41 | % | ss temp=-40.0 vdd=1.71 | 238.41 | 238.41 | met on the schematic |

Figures of each bench run, as signoff printed them:

- pump ss temp=-40.0 vdd=1.71 mismatch: static_phase_ps=41.908..142.1(sigma 28.6), dump_offset_mv=0.3382..4.666(sigma 1.09), code_low=4, code_high=8, static_phase_mid_low_ps=-142.1..91.17(sigma 64.1), charge_0_low_fc=-0.32067..0.50095(sigma 0.226), up_pulse_low_ps=208.83..222.79(sigma 3.85), dn_pulse_low_ps=312.76..321.73(sigma 2.73), reset_pulse_low_ps=261.86..271.36(sigma 2.22), charge_m10_low_fc=none, charge_p10_low_fc=none, static_phase_low_ps=37.565..142.1(sigma 30.5), dump_offset_low_mv=0.3382..4.666(sigma 1.09), static_phase_mid_high_ps=-48.762..81.273(sigma 37.7), charge_0_high_fc=-0.57173..0.3438(sigma 0.266), up_pulse_high_ps=208.7..222.67(sigma 3.85), dn_pulse_high_ps=312.78..321.75(sigma 2.73), reset_pulse_high_ps=261.8..271.31(sigma 2.22), static_phase_high_ps=20.527..81.273(sigma 15.9), dump_offset_high_mv=0.3026..4.63(sigma 1.09), cpu_s=18.9..25.8(sigma 1.69)
- model ss temp=-40.0 vdd=1.71: cvctrl_pf=0.2553..0.3343, c2_total_pf=2.674, treset_ps=218.2, pulse_code_low=4, pulse_code_middle=6, pulse_code_high=8, pulse_middle_dev_pct=0.834, pulse_middle_zero_dev_ps=1.58, tretime_ps=273.8, lock_us=13.76..14.86, relock_us=1.41..1.47, bw_mhz=1.178..1.848, pm_deg=62.42..63.36, end_to_end_recal=0, end_to_end_us=3.37..8, reach_probe_misses=0, reach_fc_low_mhz=1.173, reach_fc_high_mhz=1.827, reach_pm_deg=62.5, pm_3mhz_deg=56.65, frac_spur_dbc=-33.5, residual_ps=0.7859..28.22, static_phase_model_ps=0.7586..22.57, kvco_ghz_per_v=1.501..2.145, band=0..5, icp_code=5..7, cpu_blocks_s=341.9, cpu_model_s=69.6, cpu_s=411.5
- noise ss temp=-40.0 vdd=1.71: the command of bench noise exited with 1: pump code 4: DC 3.483 uA (+0.11 % up against down), zero-error charge +0.0477 fC, static phase -12.4 ps from its table; see build/crossings/slow_cold/spec/noise/ss_temp_-40.0_vdd_1.71/command.log
- ring ss temp=-40.0 vdd=1.71: ta=2.5092e-08..1.2042e-07, tb=2.7012e-08..1.4973e-07, cpu_s=86.44, f_low_ghz=0.23008, f_high_ghz=1.4518, overlap_pct=238.41, band0_1v1_ghz=1.5621, bank_ratio=3.3142, gain_min_per_v=1.5646, gain_max_per_v=2.3399, gain_band0_per_v=1.5646, gain_band15_per_v=2.3399, switch_drift_pct=0.029317, offcap_pct=24.086, c0_ff=45.805
- divider ss temp=-40.0 vdd=1.71: ta=1.2226e-08..1.1163e-07, tb=1.8437e-08..1.4356e-07, tc1=1.6722e-07..1.8195e-06, tc2=1.7702e-07..1.9472e-06, cpu_s=584.95, ring_ghz=1.632, slow_ghz=0.125, restart_ghz=0.768, restart_errors=0, wrong_moduli=0, retime_setup_ps=314.6..7642.2, retime_hold_ps=50..50.5, fb_delay_ps=290.9..583.9, fb_delay_spread_ps=2.8..4.9, retime_slips=0
- bias ss temp=-40.0 vdd=1.71: ipump_ua=8.796..8.796, iring_ua=7.0702, iamp_ua=7.1401..7.1401, supply_ua=37.848..37.848, r1_v=0.010748, startup_ok=1, startup_us=1.1641, unit_r1_mv=9.4541, r1_kohm=10.748, cpu_s=0.28
- refbuf ss temp=-40.0 vdd=1.71: vsup=1.71, ta1=3.0279e-07, tb1=4.0281e-07, ta2=3.0102e-07, tb2=4.0101e-07, high1=8.3889e-08, high2=8.7031e-08, duty_small_pct=49.046, duty_large_pct=50.899, duty_pct=49.046, level3=1.71, level4=2.5725e-07, stopped_level_v=1.71, stopped_level2_v=2.5725e-07, stopped_offrail_mv=0.00025725, cpu_s=38.78, noise_band_mhz=55.526, noise_density_nv=44.446, chatter_mhz=0.048335
- vforce ss temp=-40.0 vdd=1.71: leak_vctrl_na=0.00645, leak_vc1_na=0.0064506, ladder_ua=653.12, r055=0.37564, r075=0.69962, r085=1.4839, r095=7.8473, r115=2.4155, tap_kohm=7.8473, rc055=0.23992, rc075=0.37084, rc085=0.55412, rc095=0.91374, rc115=0.69724, tap_c1_kohm=0.91374, tap_v=0.51713..1.0813, t_last=3.8933e-07..4.6137e-07, error_late=9.9785e-06..0.00023219, released=0.51506..1.0821, settle1=189.33, release1=-2.0703, settle2=220.87, release2=-1.3543, settle3=202.9, release3=-1.0318, settle4=233.35, release4=-1.619, settle5=261.37, release5=0.825, settle_ns=261.37 and 3 more
- pump_amp ss temp=-40.0 vdd=1.71: base=0.3506..1.3601, peak=0.36059..1.3701, high=0.36059..1.3701, trough=0.3506..1.3601, low=0.3506..1.3601, lastout=1.1577e-07..1.7217e-07, amp_overshoot_pct=0.0070086, amp_settle_ns=152.17, vctrl_load_min_ff=237.65, vctrl_load_max_ff=316.86, c2_ff=2392.4, cpu_s=2.2

Rows not met in this run:

- row static_phase_mismatch, missed on the schematic: 142.104 ps (at most 120) at ss temp=-40.0 vdd=1.71 sample 4; 16 values from 41.908 to 142.1, 2 outside
- row frac_spur, missed on the schematic: -33.5 dBc (at most -40) at ss temp=-40.0 vdd=1.71
- row jitter, not measured: 1 of 1 runs gave no value: at ss temp=-40.0 vdd=1.71, the command of bench noise exited with 1: pump code 4: DC 3.483 uA (+0.11 % up against down), zero-error charge +0.0477 fC, static phase -12.4 ps from its table; see build/crossings/slow_cold/spec/noise/ss_temp_-40.0_vdd_1.71/command.log

## ff, 125 C, 1.71 V (fast and hot at low supply)

Command: `signoff sim signoff/delmash.toml bias refbuf vforce pump_amp pump ring divider model noise --corner ff --at temp=125 --at vdd=1.71 -j 3 --out build/crossings/fast_hot` (exit code 1).

Rows, worst over the run (signoff's table):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static phase error of detector and pump, worst mismatch sample, untrimmed | at most 120 | 55.847 | ps | ff temp=125.0 vdd=1.71 sample 9 | 10.58 | 55.847 | met on the schematic |
| Lock from reset release, band search and trim included | at most 20 | 15.19 | us | ff temp=125.0 vdd=1.71 | 13.74 | 15.19 | met on the schematic |
| Relock to under 100 ps after a 2 % word change within a band | at most 3 | 13.64 | us | ff temp=125.0 vdd=1.71 | 0.94 | 13.64 | missed on the schematic |
| Loop bandwidth after trim | at least 1, at most 3 | 3.255 | MHz | ff temp=125.0 vdd=1.71 | 1.214 | 3.255 | missed on the schematic |
| Phase margin after trim | at least 50 | 60.28 | deg | ff temp=125.0 vdd=1.71 | 60.28 | 63.27 | met on the schematic |
| Worst fractional spur near an integer word | at most -40 | -33.43 | dBc | ff temp=125.0 vdd=1.71 | -33.43 | -33.43 | missed on the schematic (stretch) |
| Integrated jitter, 10 kHz to 50 MHz, estimate | at most 35 |  | ps |  |  |  | not measured |
| Lowest frequency of the slowest band | at most 0.6 | 0.69475 | GHz | ff temp=125.0 vdd=1.71 | 0.69475 | 0.69475 | missed on the schematic |
| Highest frequency of the fastest band | at least 1.2 | 2.2453 | GHz | ff temp=125.0 vdd=1.71 | 2.2453 | 2.2453 | met on the schematic |
| Overlap of adjacent bands, as a share of the band step | at least 25 | 41.193 | % | ff temp=125.0 vdd=1.71 | 41.193 | 41.193 | met on the schematic |
| Moduli 5 to 14 miscounted, from 0.5 GHz to the fastest ring frequency | at most 0 | 0 |  | ff temp=125.0 vdd=1.71 | 0 | 0 | met on the schematic |
| Bias starts on a supply ramp, from zero charge | at least 1 | 1 |  | ff temp=125.0 vdd=1.71 | 1 | 1 | met on the schematic |
| Chatter threshold of the reference buffer at the smallest input | at most 10 | 0.056586 | MHz | ff temp=125.0 vdd=1.71 | 0.056586 | 0.056586 | met on the schematic |
| Forcing source settles vctrl within 1 mV in 32 reference cycles (DR7) | at most 320 | 149.15 | ns | ff temp=125.0 vdd=1.71 | 149.15 | 149.15 | met on the schematic |
| Forcing error after 32 reference cycles (DR7) | at most 1 | 0.0013091 | mV | ff temp=125.0 vdd=1.71 | 0.0013091 | 0.0013091 | met on the schematic |
| Forcing tap at 0.95 V to vctrl, slow and cold crossing, within the model bench's bound (RR5) | at most 100 | 1.4053 | kOhm | ff temp=125.0 vdd=1.71 | 1.4053 | 1.4053 | met on the schematic |
| Forcing source's leakage onto vctrl when off, fast and hot crossing at low supply (RR5) | at most 1 | 0.12395 | nA | ff temp=125.0 vdd=1.71 | 0.12395 | 0.12395 | met on the schematic |
| Retimer setup margin on the ring's own edges, worst modulus, fastest and slowest ring (FL4) | at least 0 | 214.7 | ps | ff temp=125.0 vdd=1.71 | 214.7 | 1855.3 | met on the schematic |
| Retimer hold margin on the ring's own edges, worst modulus, fastest and slowest ring (FL4) | at least 0 | 28.4 | ps | ff temp=125.0 vdd=1.71 | 28.4 | 41.5 | met on the schematic |
| Feedback edges not launched by the ring edge after the divider output (FL4) | at most 0 | 0 |  | ff temp=125.0 vdd=1.71 | 0 | 0 | met on the schematic |
| Band 0 at vctrl 1.1 V, the end of a band's reach, above the 1.2 GHz recount target (FL12) | at least 1.21 | 2.2995 | GHz | ff temp=125.0 vdd=1.71 | 2.2995 | 2.2995 | met on the schematic |
| Pump dump node against vctrl, 0.35 V to vdd - 0.35 V, worst mismatch sample (DR12) | at most 5 | 3.3691 | mV | ff temp=125.0 vdd=1.71 sample 10 | 0.605 | 3.3691 | met on the schematic |
| Pump dump node against vctrl at the fast and hot crossing, worst mismatch sample (RR5) | at most 5 | 3.3691 | mV | ff temp=125.0 vdd=1.71 sample 10 | 0.605 | 3.3691 | met on the schematic |
| Replica amplifier step overshoot at 0.35 V, 0.85 V and vdd - 0.35 V (FL5) | at most 20 | 0.017173 | % | ff temp=125.0 vdd=1.71 | 0.017173 | 0.017173 | met on the schematic |
| Band 0 100 ns after every bank switch turns off at vctrl 0.85 V, against band 0 from a supply ramp | at least -0.1, at most 0.1 | -0.00047103 | % | ff temp=125.0 vdd=1.71 | -0.00047103 | -0.00047103 | met on the schematic |
| Pulse charges of the middle lock code against their interpolation from the range's ends (CR3, PC3) | at most 3 | 1.18 | % | ff temp=125.0 vdd=1.71 | 1.18 | 1.18 | met on the schematic |
| Zero-error charge of the middle lock code against its interpolation, as static phase at 30 ps (PC3) | at most 5 | 1.9 | ps | ff temp=125.0 vdd=1.71 | 1.9 | 1.9 | met on the schematic |
| Loop bandwidth after trim at tt | at least 1, at most 3 | 3.255 | MHz | ff temp=125.0 vdd=1.71 | 1.214 | 3.255 | missed on the schematic |
| Loop bandwidth after trim at ss | at least 1, at most 3 | 3.255 | MHz | ff temp=125.0 vdd=1.71 | 1.214 | 3.255 | missed on the schematic |
| Loop bandwidth after trim at ff | at least 1, at most 3 | 3.255 | MHz | ff temp=125.0 vdd=1.71 | 1.214 | 3.255 | missed on the schematic |
| Overlap of adjacent bands at tt, as a share of the band step | at least 25 | 41.193 | % | ff temp=125.0 vdd=1.71 | 41.193 | 41.193 | met on the schematic |
| Overlap of adjacent bands at ss, as a share of the band step | at least 25 | 41.193 | % | ff temp=125.0 vdd=1.71 | 41.193 | 41.193 | met on the schematic |
| Overlap of adjacent bands at ff, as a share of the band step | at least 25 | 41.193 | % | ff temp=125.0 vdd=1.71 | 41.193 | 41.193 | met on the schematic |

Figures of each bench run, as signoff printed them:

- pump ff temp=125.0 vdd=1.71 mismatch: static_phase_ps=10.58..55.847(sigma 11.4), dump_offset_mv=0.605..3.3691(sigma 0.903), code_low=7, code_high=16, static_phase_mid_low_ps=-40.916..55.847(sigma 24.4), charge_0_low_fc=-0.39375..0.2914(sigma 0.174), up_pulse_low_ps=176.98..184.58(sigma 2.38), dn_pulse_low_ps=256.67..264.16(sigma 2), reset_pulse_low_ps=218.31..223.69(sigma 1.42), charge_m10_low_fc=none, charge_p10_low_fc=none, static_phase_low_ps=8.6422..55.847(sigma 14.3), dump_offset_low_mv=0.605..3.3691(sigma 0.908), static_phase_mid_high_ps=-22.5..55.735(sigma 19.4), charge_0_high_fc=-0.8982..0.36627(sigma 0.314), up_pulse_high_ps=176.94..184.53(sigma 2.38), dn_pulse_high_ps=256.69..264.15(sigma 2), reset_pulse_high_ps=218.29..223.66(sigma 1.43), static_phase_high_ps=10.58..55.735(sigma 12.1), dump_offset_high_mv=0.5766..3.3333(sigma 0.895), cpu_s=22..28.5(sigma 1.55)
- model ff temp=125.0 vdd=1.71: cvctrl_pf=0.2208..0.322, c2_total_pf=2.125, treset_ps=182.3, pulse_code_low=7, pulse_code_middle=11, pulse_code_high=16, pulse_middle_dev_pct=1.18, pulse_middle_zero_dev_ps=1.9, tretime_ps=214.7, lock_us=13.74..15.19, relock_us=0.94..13.64, bw_mhz=1.214..3.255, pm_deg=60.28..63.27, end_to_end_recal=0, end_to_end_us=1.24..3.09, reach_probe_misses=0, reach_fc_low_mhz=1.209, reach_fc_high_mhz=2.817, reach_pm_deg=60.24, pm_3mhz_deg=61.49, frac_spur_dbc=-33.43, residual_ps=1.364..16.83, static_phase_model_ps=1.364..10.4, kvco_ghz_per_v=0.9355..1.113, band=7..15, icp_code=7..15, cpu_blocks_s=244.4, cpu_model_s=124.7, cpu_s=369.1
- noise ff temp=125.0 vdd=1.71: the command of bench noise exited with 1: noise: word 6.000000: band 15 has no measured gain at vctrl 0.6131 V, since the ring table lacks a level within 0.05 V of it; see build/crossings/fast_hot/spec/noise/ff_temp_125.0_vdd_1.71/command.log
- ring ff temp=125.0 vdd=1.71: ta=2.5144e-08..1.2028e-07, tb=2.6449e-08..1.5042e-07, cpu_s=180.62, f_low_ghz=0.69475, f_high_ghz=2.2453, overlap_pct=41.193, band0_1v1_ghz=2.2995, bank_ratio=2.534, gain_min_per_v=0.36056, gain_max_per_v=1.0056, gain_band0_per_v=0.36056, gain_band15_per_v=1.0056, switch_drift_pct=-0.00047103, offcap_pct=18.986, c0_ff=46.073
- divider ff temp=125.0 vdd=1.71: ta=1.2024e-08..1.1061e-07, tb=1.6294e-08..1.1893e-07, tc1=1.24e-07..5.1823e-07, tc2=1.3084e-07..5.515e-07, cpu_s=515.44, ring_ghz=2.34, slow_ghz=0.481, restart_ghz=1.565, restart_errors=0, wrong_moduli=0, retime_setup_ps=214.7..1855.3, retime_hold_ps=28.4..41.5, fb_delay_ps=214.7..307, fb_delay_spread_ps=1.8..3.2, retime_slips=0
- bias ff temp=125.0 vdd=1.71: ipump_ua=10.15..10.15, iring_ua=13.461..13.461, iamp_ua=13.608..13.608, supply_ua=60.793..60.794, r1_v=0.0093093, startup_ok=1, startup_us=0.94407, unit_r1_mv=9.4494, r1_kohm=9.3093, cpu_s=0.19
- refbuf ff temp=125.0 vdd=1.71: vsup=1.71, ta1=3.0118e-07, tb1=4.0119e-07, ta2=3.0074e-07, tb2=4.0073e-07, high1=8.4235e-08, high2=8.3949e-08, duty_small_pct=49.259, duty_large_pct=49.096, duty_pct=49.096, level3=1.71, level4=0.00019725, stopped_level_v=1.71, stopped_level2_v=0.00019725, stopped_offrail_mv=0.19725, cpu_s=33.18, noise_band_mhz=127.35, noise_density_nv=14.651, chatter_mhz=0.056586
- vforce ff temp=125.0 vdd=1.71: leak_vctrl_na=0.12395, leak_vc1_na=1.4496, ladder_ua=819.81, r055=0.43178, r075=0.60815, r085=0.79938, r095=1.1848, r115=1.4053, tap_kohm=1.4053, rc055=0.24298, rc075=0.31541, rc085=0.37322, rc095=0.41639, rc115=0.49913, tap_c1_kohm=0.49913, tap_v=0.51675..1.0804, t_last=3.2205e-07..3.4915e-07, error_late=2.1152e-07..1.3091e-06, released=0.51335..1.0861, settle1=122.05, release1=-3.4028, settle2=135.26, release2=-2.5834, settle3=128.5, release3=-2.158, settle4=132.39, release4=-3.7528, settle5=149.15, release5=5.67, settle_ns=149.15 and 3 more
- pump_amp ff temp=125.0 vdd=1.71: base=0.34892..1.3596, peak=0.35882..1.3696, high=0.35882..1.3696, trough=0.34892..1.3596, low=0.34892..1.3596, lastout=6.9939e-08..9.7642e-08, amp_overshoot_pct=0.017173, amp_settle_ns=77.642, vctrl_load_min_ff=204.31, vctrl_load_max_ff=304.25, c2_ff=1879, cpu_s=1.74

Rows not met in this run:

- row relock_time, missed on the schematic: 13.64 us (at most 3) at ff temp=125.0 vdd=1.71; 7 values from 0.94 to 13.64, 2 outside
- row bandwidth, missed on the schematic: 3.255 MHz (at least 1, at most 3) at ff temp=125.0 vdd=1.71; 134 values from 1.214 to 3.255, 2 outside
- row frac_spur, missed on the schematic: -33.43 dBc (at most -40) at ff temp=125.0 vdd=1.71
- row jitter, not measured: 1 of 1 runs gave no value: at ff temp=125.0 vdd=1.71, the command of bench noise exited with 1: noise: word 6.000000: band 15 has no measured gain at vctrl 0.6131 V, since the ring table lacks a level within 0.05 V of it; see build/crossings/fast_hot/spec/noise/ff_temp_125.0_vdd_1.71/command.log
- row range_low, missed on the schematic: 0.694752 GHz (at most 0.6) at ff temp=125.0 vdd=1.71
- row bandwidth_tt, missed on the schematic: 3.255 MHz (at least 1, at most 3) at ff temp=125.0 vdd=1.71; 134 values from 1.214 to 3.255, 2 outside
- row bandwidth_ss, missed on the schematic: 3.255 MHz (at least 1, at most 3) at ff temp=125.0 vdd=1.71; 134 values from 1.214 to 3.255, 2 outside
- row bandwidth_ff, missed on the schematic: 3.255 MHz (at least 1, at most 3) at ff temp=125.0 vdd=1.71; 134 values from 1.214 to 3.255, 2 outside

## ss with low and ff with high resistors and capacitors (passives against transistors)

Command: `signoff sim build/crossings/delmash_passives.toml bias refbuf vforce pump_amp pump ring divider model noise --corner ss,ff -j 3 --out build/crossings/passives` (exit code 1).

Rows, worst over the run (signoff's table):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static phase error of detector and pump, worst mismatch sample, untrimmed | at most 120 | 125.72 | ps | ff sample 8 | 26.714 | 125.72 | missed on the schematic |
| Lock from reset release, band search and trim included | at most 20 |  | us |  |  |  | not measured |
| Relock to under 100 ps after a 2 % word change within a band | at most 3 |  | us |  |  |  | not measured |
| Loop bandwidth after trim | at least 1, at most 3 |  | MHz |  |  |  | not measured |
| Phase margin after trim | at least 50 |  | deg |  |  |  | not measured |
| Worst fractional spur near an integer word | at most -40 |  | dBc |  |  |  | not measured (stretch) |
| Integrated jitter, 10 kHz to 50 MHz, estimate | at most 35 |  | ps |  |  |  | not measured |
| Lowest frequency of the slowest band | at most 0.6 | 0.5452 | GHz | ss | 0.33485 | 0.5452 | met on the schematic |
| Highest frequency of the fastest band | at least 1.2 | 1.6685 | GHz | ss | 1.6685 | 2.3335 | met on the schematic |
| Overlap of adjacent bands, as a share of the band step | at least 25 | -10.285 | % | ff | -10.285 | 89.021 | missed on the schematic |
| Moduli 5 to 14 miscounted, from 0.5 GHz to the fastest ring frequency | at most 0 | 3 |  | ff | 0 | 3 | missed on the schematic |
| Bias starts on a supply ramp, from zero charge | at least 1 | 1 |  | ss | 1 | 1 | met on the schematic |
| Chatter threshold of the reference buffer at the smallest input | at most 10 | 0.053681 | MHz | ss | 0.028822 | 0.053681 | met on the schematic |
| Forcing source settles vctrl within 1 mV in 32 reference cycles (DR7) | at most 320 | 215.88 | ns | ff | 163.88 | 215.88 | met on the schematic |
| Forcing error after 32 reference cycles (DR7) | at most 1 | 0.047197 | mV | ff | 0.0027167 | 0.047197 | met on the schematic |
| Forcing tap at 0.95 V to vctrl, slow and cold crossing, within the model bench's bound (RR5) | at most 100 | 7.8032 | kOhm | ss temp=-40 vdd=1.71 | 1.4798 | 7.8032 | met on the schematic |
| Forcing source's leakage onto vctrl when off, fast and hot crossing at low supply (RR5) | at most 1 | 0.12385 | nA | ff temp=125 vdd=1.71 | 0.081868 | 0.12385 | met on the schematic |
| Retimer setup margin on the ring's own edges, worst modulus, fastest and slowest ring (FL4) | at least 0 | 193.7 | ps | ff | 193.7 | 6186.6 | met on the schematic |
| Retimer hold margin on the ring's own edges, worst modulus, fastest and slowest ring (FL4) | at least 0 | 28.5 | ps | ff | 28.5 | 51.3 | met on the schematic |
| Feedback edges not launched by the ring edge after the divider output (FL4) | at most 0 | 0 |  | ss | 0 | 0 | met on the schematic |
| Band 0 at vctrl 1.1 V, the end of a band's reach, above the 1.2 GHz recount target (FL12) | at least 1.21 | 1.7145 | GHz | ss | 1.7145 | 2.5022 | met on the schematic |
| Pump dump node against vctrl, 0.35 V to vdd - 0.35 V, worst mismatch sample (DR12) | at most 5 | 4.182 | mV | ff sample 9 | 0.4611 | 4.182 | met on the schematic |
| Pump dump node against vctrl at the fast and hot crossing, worst mismatch sample (RR5) | at most 5 | 3.713 | mV | ss temp=125 vdd=1.71 sample 9 | 0.48 | 3.713 | met on the schematic |
| Replica amplifier step overshoot at 0.35 V, 0.85 V and vdd - 0.35 V (FL5) | at most 20 | 0.017147 | % | ss | 0.0070134 | 0.017147 | met on the schematic |
| Band 0 100 ns after every bank switch turns off at vctrl 0.85 V, against band 0 from a supply ramp | at least -0.1, at most 0.1 | 0 | % | ss | 0 | 0 | met on the schematic |
| Pulse charges of the middle lock code against their interpolation from the range's ends (CR3, PC3) | at most 3 |  | % |  |  |  | not measured |
| Zero-error charge of the middle lock code against its interpolation, as static phase at 30 ps (PC3) | at most 5 |  | ps |  |  |  | not measured |
| Loop bandwidth after trim at tt | at least 1, at most 3 |  | MHz |  |  |  | not measured |
| Loop bandwidth after trim at ss | at least 1, at most 3 |  | MHz |  |  |  | not measured |
| Loop bandwidth after trim at ff | at least 1, at most 3 |  | MHz |  |  |  | not measured |
| Overlap of adjacent bands at tt, as a share of the band step | at least 25 | -10.285 | % | ff | -10.285 | 89.021 | missed on the schematic |
| Overlap of adjacent bands at ss, as a share of the band step | at least 25 | -10.285 | % | ff | -10.285 | 89.021 | missed on the schematic |
| Overlap of adjacent bands at ff, as a share of the band step | at least 25 | -10.285 | % | ff | -10.285 | 89.021 | missed on the schematic |

Figures of each bench run, as signoff printed them:

- pump ss mismatch: static_phase_ps=26.714..85.424(sigma 14.5), dump_offset_mv=0.5491..3.713(sigma 0.861), code_low=8, code_high=17, static_phase_mid_low_ps=-34.324..85.424(sigma 29.8), charge_0_low_fc=-0.73428..0.2979(sigma 0.257), up_pulse_low_ps=221.87..232.21(sigma 3.2), dn_pulse_low_ps=322.88..331.9(sigma 2.69), reset_pulse_low_ps=273.17..280.96(sigma 1.93), charge_m10_low_fc=none, charge_p10_low_fc=none, static_phase_low_ps=11.431..85.424(sigma 20), dump_offset_low_mv=0.5491..3.713(sigma 0.863), static_phase_mid_high_ps=-12.801..75.255(sigma 22.2), charge_0_high_fc=-1.3812..0.23609(sigma 0.406), up_pulse_high_ps=221.72..232.09(sigma 3.21), dn_pulse_high_ps=322.91..331.94(sigma 2.7), reset_pulse_high_ps=273.11..280.92(sigma 1.93), static_phase_high_ps=26.714..75.255(sigma 12.4), dump_offset_high_mv=0.518..3.66(sigma 0.85), cpu_s=25.8..32.8(sigma 2.1)
- pump ff mismatch: static_phase_ps=38.51..125.72(sigma 25.1), dump_offset_mv=0.4611..4.182(sigma 0.962), code_low=4, code_high=8, static_phase_mid_low_ps=-51.826..45.904(sigma 26.9), charge_0_low_fc=-0.16866..0.18913(sigma 0.0985), up_pulse_low_ps=135.53..141.81(sigma 1.94), dn_pulse_low_ps=192.17..196.88(sigma 1.32), reset_pulse_low_ps=164.78..168.91(sigma 1.06), charge_m10_low_fc=none, charge_p10_low_fc=none, static_phase_low_ps=38.51..125.72(sigma 25.1), dump_offset_low_mv=0.4611..4.182(sigma 0.963), static_phase_mid_high_ps=-15.374..43.462(sigma 16.2), charge_0_high_fc=-0.31443..0.11221(sigma 0.118), up_pulse_high_ps=135.51..141.79(sigma 1.94), dn_pulse_high_ps=192.18..196.89(sigma 1.32), reset_pulse_high_ps=164.78..168.91(sigma 1.06), static_phase_high_ps=17.055..59.38(sigma 11.1), dump_offset_high_mv=0.442..4.159(sigma 0.961), cpu_s=22.6..29.4(sigma 2.24)
- model ss: the command of bench model exited with 1: loop: in the sequencer's mirror, word 10.2500 (calibration, counts +1 and -1, direct change to 11.5781) locks with pump code 18, outside the lock code range 8 to 17 of corner ss at 125 C and 1.71 V (benches/lock_codes.txt); see build/crossings/passives/spec/model/ss/command.log
- model ff: the command of bench model exited with 1: loop: in the sequencer's mirror, word 11.7890 (calibration, counts +1 and -1, direct change to 12.0000) locks with pump code 9, outside the lock code range 4 to 8 of corner ff at -40 C and 1.89 V (benches/lock_codes.txt); see build/crossings/passives/spec/model/ff/command.log
- noise ss: dithered_jitter_ps=53.048, jitter_ps=63.028, cpu_s=712.4
- noise ff: the command of bench noise exited with 1: pump code 5: DC 4.574 uA (-1.09 % up against down), zero-error charge +0.0004 fC, static phase -0.1 ps from its table; see build/crossings/passives/spec/noise/ff/command.log
- ring ss: ta=2.545e-08..1.2047e-07, tb=2.72e-08..1.5056e-07, cpu_s=151.76, f_low_ghz=0.5452, f_high_ghz=1.6685, overlap_pct=89.021, band0_1v1_ghz=1.7145, bank_ratio=2.3935, gain_min_per_v=0.47576, gain_max_per_v=0.96227, gain_band0_per_v=0.47576, gain_band15_per_v=0.96227, switch_drift_pct=0, offcap_pct=25.118, c0_ff=42.327
- ring ff: ta=2.5231e-08..1.205e-07, tb=2.643e-08..1.5056e-07, cpu_s=171.61, f_low_ghz=0.33485, f_high_ghz=2.3335, overlap_pct=-10.285, band0_1v1_ghz=2.5022, bank_ratio=4.0112, gain_min_per_v=0.44803, gain_max_per_v=2.2609, gain_band0_per_v=0.45095, gain_band15_per_v=2.2609, switch_drift_pct=0, offcap_pct=22.569, c0_ff=44.315
- divider ss: ta=1.2118e-08..1.1008e-07, tb=1.7859e-08..1.2011e-07, tc1=1.5663e-07..6.1196e-07, tc2=1.658e-07..6.5211e-07, cpu_s=759.82, ring_ghz=1.744, slow_ghz=0.398, restart_ghz=1.169, restart_errors=0, wrong_moduli=0, retime_setup_ps=282.2..2206.5, retime_hold_ps=48.7..51.3, fb_delay_ps=286.1..402.1, fb_delay_spread_ps=2.5..5, retime_slips=0
- divider ff: ta=1.2063e-08..1.1493e-07, tb=1.5847e-08..1.4181e-07, tc1=1.1326e-07..1.5414e-06, tc2=1.1933e-07..1.649e-06, cpu_s=988.41, ring_ghz=2.635, slow_ghz=0.149, restart_ghz=1.236, restart_errors=3, wrong_moduli=3, retime_setup_ps=193.7..6186.6, retime_hold_ps=28.5..30.7, fb_delay_ps=176..228.3, fb_delay_spread_ps=1.7..6.2, retime_slips=0
- bias ss: ipump_ua=10.83..10.83, iring_ua=14.463..14.463, iamp_ua=14.665..14.665, supply_ua=65.125..65.125, r1_v=0.0087284, startup_ok=1, startup_us=1.0179, unit_r1_mv=9.453, r1_kohm=8.7284, cpu_s=0.41
- bias ff: ipump_ua=9.1105..9.1105, iring_ua=6.9772..6.9772, iamp_ua=7.0256..7.0256, supply_ua=38.159, r1_v=0.011462, startup_ok=1, startup_us=1.0518, unit_r1_mv=10.442, r1_kohm=11.462, cpu_s=0.38
- refbuf ss: vsup=1.71, ta1=3.0151e-07, tb1=4.0151e-07, ta2=3.0092e-07, tb2=4.0091e-07, high1=8.275e-08, high2=8.2906e-08, duty_small_pct=48.391, duty_large_pct=48.487, duty_pct=48.391, level3=1.71, level4=6.2925e-06, stopped_level_v=1.71, stopped_level2_v=6.2925e-06, stopped_offrail_mv=0.0062925, cpu_s=54.7, noise_band_mhz=109.27, noise_density_nv=17.262, chatter_mhz=0.053681
- refbuf ff: vsup=1.89, ta1=3.0123e-07, tb1=4.0125e-07, ta2=3.0067e-07, tb2=4.0064e-07, high1=9.9489e-08, high2=9.661e-08, duty_small_pct=52.632, duty_large_pct=51.131, duty_pct=52.632, level3=1.89, level4=3.3186e-08, stopped_level_v=1.89, stopped_level2_v=3.3186e-08, stopped_offrail_mv=3.3186e-05, cpu_s=49.85, noise_band_mhz=87.197, noise_density_nv=13.529, chatter_mhz=0.028822
- vforce ss: leak_vctrl_na=0.081868, leak_vc1_na=1.1664, ladder_ua=814.65, r055=0.57752, r075=0.91795, r085=1.4019, r095=2.784, r115=2.1272, tap_kohm=2.784, rc055=0.28661, rc075=0.39285, rc085=0.49503, rc095=0.58011, rc115=0.59594, tap_c1_kohm=0.59594, tap_v=0.51561..1.0781, t_last=3.2737e-07..3.6388e-07, error_late=6.9662e-08..2.7167e-06, released=0.51265..1.0817, settle1=127.37, release1=-2.9552, settle2=145.89, release2=-2.1432, settle3=137.35, release3=-1.7471, settle4=143.78, release4=-2.94, settle5=163.88, release5=3.603, settle_ns=163.88 and 3 more
- vforce ff: leak_vctrl_na=0.0073499, leak_vc1_na=0.0073508, ladder_ua=720.93, r055=0.24661, r075=0.33508, r085=0.44034, r095=0.69853, r115=1.1177, tap_kohm=1.1177, rc055=0.17909, rc075=0.23213, rc085=0.28228, rc095=0.35769, rc115=0.48458, tap_c1_kohm=0.48458, tap_v=0.57298..1.1981, t_last=3.826e-07..4.1588e-07, error_late=7.1439e-06..4.7197e-05, released=0.57004..1.2014, settle1=182.6, release1=-2.9443, settle2=199.23, release2=-2.1367, settle3=191.2, release3=-1.7327, settle4=199.43, release4=-2.8659, settle5=215.88, release5=3.353, settle_ns=215.88 and 3 more
- vforce ss temp=-40 vdd=1.71: leak_vctrl_na=0.00645, leak_vc1_na=0.0064506, ladder_ua=854.33, r055=0.37547, r075=0.69906, r085=1.4805, r095=7.8032, r115=2.3997, tap_kohm=7.8032, rc055=0.21759, rc075=0.32934, rc085=0.48286, rc095=0.78964, rc115=0.60242, tap_c1_kohm=0.78964, tap_v=0.51545..1.0778, t_last=3.1762e-07..3.7299e-07, error_late=9.3961e-09..3.9866e-06, released=0.51285..1.0787, settle1=117.62, release1=-2.6017, settle2=138.85, release2=-1.7148, settle3=127.41, release3=-1.3123, settle4=148.28, release4=-2.0652, settle5=172.99, release5=0.963, settle_ns=172.99 and 3 more
- vforce ff temp=-40 vdd=1.71: leak_vctrl_na=0.00645, leak_vc1_na=0.0064506, ladder_ua=651.76, r055=0.28418, r075=0.42805, r085=0.63906, r095=1.3957, r115=1.4798, tap_kohm=1.4798, rc055=0.19845, rc075=0.27459, rc085=0.35688, rc095=0.49536, rc115=0.55619, tap_c1_kohm=0.55619, tap_v=0.51801..1.0831, t_last=3.8271e-07..4.234e-07, error_late=7.4271e-06..6.7088e-05, released=0.51555..1.0855, settle1=182.71, release1=-2.4618, settle2=202.27, release2=-1.7297, settle3=191.65, release3=-1.3767, settle4=201.98, release4=-2.2363, settle5=223.4, release5=2.404, settle_ns=223.4 and 3 more
- vforce ss temp=125 vdd=1.71: leak_vctrl_na=0.081868, leak_vc1_na=1.1664, ladder_ua=814.65, r055=0.57752, r075=0.91795, r085=1.4019, r095=2.784, r115=2.1272, tap_kohm=2.784, rc055=0.28661, rc075=0.39285, rc085=0.49503, rc095=0.58011, rc115=0.59594, tap_c1_kohm=0.59594, tap_v=0.51561..1.0781, t_last=3.2737e-07..3.6388e-07, error_late=6.9662e-08..2.7167e-06, released=0.51265..1.0817, settle1=127.37, release1=-2.9552, settle2=145.89, release2=-2.1432, settle3=137.35, release3=-1.7471, settle4=143.78, release4=-2.94, settle5=163.88, release5=3.603, settle_ns=163.88 and 3 more
- vforce ff temp=125 vdd=1.71: leak_vctrl_na=0.12385, leak_vc1_na=1.4489, ladder_ua=627.33, r055=0.43204, r075=0.60864, r085=0.80031, r095=1.186, r115=1.4121, tap_kohm=1.4121, rc055=0.26885, rc075=0.35187, rc085=0.41995, rc095=0.48288, rc115=0.57147, tap_c1_kohm=0.57147, tap_v=0.51813..1.0833, t_last=3.9647e-07..4.3431e-07, error_late=1.8272e-05..0.00010148, released=0.51541..1.088, settle1=196.47, release1=-2.7207, settle2=216.41, release2=-2.0573, settle3=206.54, release3=-1.7101, settle4=213.51, release4=-2.9735, settle5=234.31, release5=4.699, settle_ns=234.31 and 3 more
- pump ss temp=125 vdd=1.71 mismatch: static_phase_ps=26.714..85.424(sigma 14.5), dump_offset_mv=0.5491..3.713(sigma 0.861), code_low=8, code_high=17, static_phase_mid_low_ps=-34.324..85.424(sigma 29.8), charge_0_low_fc=-0.73428..0.2979(sigma 0.257), up_pulse_low_ps=221.87..232.21(sigma 3.2), dn_pulse_low_ps=322.88..331.9(sigma 2.69), reset_pulse_low_ps=273.17..280.96(sigma 1.93), charge_m10_low_fc=none, charge_p10_low_fc=none, static_phase_low_ps=11.431..85.424(sigma 20), dump_offset_low_mv=0.5491..3.713(sigma 0.863), static_phase_mid_high_ps=-12.801..75.255(sigma 22.2), charge_0_high_fc=-1.3812..0.23609(sigma 0.406), up_pulse_high_ps=221.72..232.09(sigma 3.21), dn_pulse_high_ps=322.91..331.94(sigma 2.7), reset_pulse_high_ps=273.11..280.92(sigma 1.93), static_phase_high_ps=26.714..75.255(sigma 12.4), dump_offset_high_mv=0.518..3.66(sigma 0.85), cpu_s=26.3..33.8(sigma 2.35)
- pump ff temp=125 vdd=1.71 mismatch: static_phase_ps=19.273..60.993(sigma 13.5), dump_offset_mv=0.48..2.815(sigma 0.821), code_low=7, code_high=16, static_phase_mid_low_ps=-56.147..50.077(sigma 27), charge_0_low_fc=-0.26569..0.30107(sigma 0.144), up_pulse_low_ps=176.99..184.58(sigma 2.38), dn_pulse_low_ps=256.68..264.14(sigma 2), reset_pulse_low_ps=218.32..223.69(sigma 1.42), charge_m10_low_fc=none, charge_p10_low_fc=none, static_phase_low_ps=13.984..60.993(sigma 15), dump_offset_low_mv=0.442..2.815(sigma 0.827), static_phase_mid_high_ps=-30.29..53.062(sigma 20.5), charge_0_high_fc=-0.64348..0.37124(sigma 0.25), up_pulse_high_ps=176.94..184.55(sigma 2.38), dn_pulse_high_ps=256.68..264.16(sigma 2.01), reset_pulse_high_ps=218.3..223.68(sigma 1.43), static_phase_high_ps=12.702..53.062(sigma 10.7), dump_offset_high_mv=0.48..2.788(sigma 0.813), cpu_s=21.1..29.8(sigma 2.87)
- pump_amp ss: base=0.35023..1.3599, peak=0.36015..1.3699, high=0.36014..1.3699, trough=0.35023..1.3599, low=0.35023..1.3599, lastout=6.5898e-08..9.8423e-08, amp_overshoot_pct=0.017147, amp_settle_ns=78.424, vctrl_load_min_ff=217.32, vctrl_load_max_ff=355.87, c2_ff=1879.1, cpu_s=1.93
- pump_amp ff: base=0.35045..1.5401, peak=0.36044..1.5501, high=0.36044..1.5501, trough=0.35045..1.5401, low=0.35046..1.5401, lastout=1.1855e-07..1.7402e-07, amp_overshoot_pct=0.0070134, amp_settle_ns=154.02, vctrl_load_min_ff=215.49, vctrl_load_max_ff=319.43, c2_ff=2392.4, cpu_s=2.16

Rows not met in this run:

- row static_phase_mismatch, missed on the schematic: 125.719 ps (at most 120) at ff sample 8; 32 values from 26.714 to 125.72, 1 outside
- row lock_time, not measured: 2 of 2 runs gave no value: at ss, the command of bench model exited with 1: loop: in the sequencer's mirror, word 10.2500 (calibration, counts +1 and -1, direct change to 11.5781) locks with pump code 18, outside the lock code range 8 to 17 of corner ss at 125 C and 1.71 V (benches/lock_codes.txt); see build/crossings/passives/spec/model/ss/command.log
- row relock_time, not measured: 2 of 2 runs gave no value: at ss, the command of bench model exited with 1: loop: in the sequencer's mirror, word 10.2500 (calibration, counts +1 and -1, direct change to 11.5781) locks with pump code 18, outside the lock code range 8 to 17 of corner ss at 125 C and 1.71 V (benches/lock_codes.txt); see build/crossings/passives/spec/model/ss/command.log
- row bandwidth, not measured: 2 of 2 runs gave no value: at ss, the command of bench model exited with 1: loop: in the sequencer's mirror, word 10.2500 (calibration, counts +1 and -1, direct change to 11.5781) locks with pump code 18, outside the lock code range 8 to 17 of corner ss at 125 C and 1.71 V (benches/lock_codes.txt); see build/crossings/passives/spec/model/ss/command.log
- row phase_margin, not measured: 2 of 2 runs gave no value: at ss, the command of bench model exited with 1: loop: in the sequencer's mirror, word 10.2500 (calibration, counts +1 and -1, direct change to 11.5781) locks with pump code 18, outside the lock code range 8 to 17 of corner ss at 125 C and 1.71 V (benches/lock_codes.txt); see build/crossings/passives/spec/model/ss/command.log
- row frac_spur, not measured: 2 of 2 runs gave no value: at ss, the command of bench model exited with 1: loop: in the sequencer's mirror, word 10.2500 (calibration, counts +1 and -1, direct change to 11.5781) locks with pump code 18, outside the lock code range 8 to 17 of corner ss at 125 C and 1.71 V (benches/lock_codes.txt); see build/crossings/passives/spec/model/ss/command.log
- row jitter, not measured: 1 of 2 runs gave no value: at ff, the command of bench noise exited with 1: pump code 5: DC 4.574 uA (-1.09 % up against down), zero-error charge +0.0004 fC, static phase -0.1 ps from its table; see build/crossings/passives/spec/noise/ff/command.log
- row band_overlap, missed on the schematic: -10.2854 % (at least 25) at ff; 2 values from -10.285 to 89.021, 1 outside
- row divider_moduli, missed on the schematic: 3 (at most 0) at ff; 2 values from 0 to 3, 1 outside
- row pulse_interpolation, not measured: 2 of 2 runs gave no value: at ss, the command of bench model exited with 1: loop: in the sequencer's mirror, word 10.2500 (calibration, counts +1 and -1, direct change to 11.5781) locks with pump code 18, outside the lock code range 8 to 17 of corner ss at 125 C and 1.71 V (benches/lock_codes.txt); see build/crossings/passives/spec/model/ss/command.log
- row pulse_zero_interpolation, not measured: 2 of 2 runs gave no value: at ss, the command of bench model exited with 1: loop: in the sequencer's mirror, word 10.2500 (calibration, counts +1 and -1, direct change to 11.5781) locks with pump code 18, outside the lock code range 8 to 17 of corner ss at 125 C and 1.71 V (benches/lock_codes.txt); see build/crossings/passives/spec/model/ss/command.log
- row bandwidth_tt, not measured: 2 of 2 runs gave no value: at ss, the command of bench model exited with 1: loop: in the sequencer's mirror, word 10.2500 (calibration, counts +1 and -1, direct change to 11.5781) locks with pump code 18, outside the lock code range 8 to 17 of corner ss at 125 C and 1.71 V (benches/lock_codes.txt); see build/crossings/passives/spec/model/ss/command.log
- row bandwidth_ss, not measured: 2 of 2 runs gave no value: at ss, the command of bench model exited with 1: loop: in the sequencer's mirror, word 10.2500 (calibration, counts +1 and -1, direct change to 11.5781) locks with pump code 18, outside the lock code range 8 to 17 of corner ss at 125 C and 1.71 V (benches/lock_codes.txt); see build/crossings/passives/spec/model/ss/command.log
- row bandwidth_ff, not measured: 2 of 2 runs gave no value: at ss, the command of bench model exited with 1: loop: in the sequencer's mirror, word 10.2500 (calibration, counts +1 and -1, direct change to 11.5781) locks with pump code 18, outside the lock code range 8 to 17 of corner ss at 125 C and 1.71 V (benches/lock_codes.txt); see build/crossings/passives/spec/model/ss/command.log
- row band_overlap_tt, missed on the schematic: -10.2854 % (at least 25) at ff; 2 values from -10.285 to 89.021, 1 outside
- row band_overlap_ss, missed on the schematic: -10.2854 % (at least 25) at ff; 2 values from -10.285 to 89.021, 1 outside
- row band_overlap_ff, missed on the schematic: -10.2854 % (at least 25) at ff; 2 values from -10.285 to 89.021, 1 outside
