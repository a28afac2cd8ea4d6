# Figures of two crossed runs, as benches/crossed.py reads them back, bench then corner.

[sparam.ss_cold_high_supply]
ic1_ma = 3.5913
ic2_ma = 3.5905
ic1_ratio = 1.0021
ic2_ratio = 1.0019
vce1_v = 0.6712
vce2_v = 0.6716
vce_cb1_v = 0.6188
vce_cb2_v = 0.7222
s21_min_db = 19.02
rejection_db = 41.37
s11_max_db = -10.71
mu_min = 1.0782
imbalance_db = 0.1112

[sparam.hbt_wcs_passives_bcs_hot]
ic1_ma = 3.5149
ic2_ma = 3.5145
ic1_ratio = 0.9729
ic2_ratio = 0.97277
vce1_v = 0.59777
vce2_v = 0.59818
vce_cb1_v = 0.53539
vce_cb2_v = 0.63173
s21_min_db = 10.903
rejection_db = 38.294
s11_max_db = -10.352
mu_min = 1.0782
imbalance_db = 1.0648

[noise.ss_cold_high_supply]
nf_max_db = 3.104

[noise.hbt_wcs_passives_bcs_hot]
nf_max_db = 7.45

[supply.ss_cold_high_supply]
transfer_lf_db = -47.4
transfer_band_db = -32.1

[supply.hbt_wcs_passives_bcs_hot]
transfer_lf_db = -47.2
transfer_band_db = -33.9

[supply_cb_base.ss_cold_high_supply]
transfer_lf_db = -74.1
transfer_band_db = -39.8

[supply_cb_base.hbt_wcs_passives_bcs_hot]
transfer_lf_db = -75.0
transfer_band_db = -43.1

[mu_ground.ss_cold_high_supply]
mu_min = 1.0781

[mu_ground.hbt_wcs_passives_bcs_hot]
mu_min = 1.0779

[kick.ss_cold_high_supply]
ring_ratio = 0.0013

[kick.hbt_wcs_passives_bcs_hot]
ring_ratio = 0.0016

[power.ss_cold_high_supply]
supply_mw = 12.31

[power.hbt_wcs_passives_bcs_hot]
supply_mw = 10.62

[concurrent.hbt_wcs_passives_bcs_hot]
gain_24_db = 10.61
gain_40_db = -27.4
gain_60_db = 12.2
rejection_db = 38.01
margin_db = 1.61
