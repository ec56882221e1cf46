set sizes(logic) w0p42_l0p15_f1_r2
set sizes(drive1) w0p68_l0p15_f2_r2
set sizes(drive2) w1p00_l0p15_f2_r2
set sizes(drive3) w1p10_l0p15_f4_r2
set sizes(drive4) w1p80_l0p15_f8_r2
set sizes(keep2) w0p42_l0p15_f1_r2
set sizes(keep3) w0p68_l0p15_f2_r2
set sizes(delay_stages) 4
