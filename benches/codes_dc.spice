* Static code pin drivers, set by state.ctl
vcode_i_sign i_sign_drv 0 dc 0
vcode_i_mag2 i_mag2_drv 0 dc 0
vcode_i_mag1 i_mag1_drv 0 dc 0
vcode_i_mag0 i_mag0_drv 0 dc 0
vcode_q_sign q_sign_drv 0 dc 0
vcode_q_mag2 q_mag2_drv 0 dc 0
vcode_q_mag1 q_mag1_drv 0 dc 0
vcode_q_mag0 q_mag0_drv 0 dc 0
