set sizes(logic) w0p42_l0p15_f1_r2
set sizes(driver) w1p00_l0p15_f2_r2
set sizes(delay_stages) 4
