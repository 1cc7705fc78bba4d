* Code pins through the driver's 1 kohm
rdrv_is i_sign_drv i_sign 1k
rdrv_im2 i_mag2_drv i_mag2 1k
rdrv_im1 i_mag1_drv i_mag1 1k
rdrv_im0 i_mag0_drv i_mag0 1k
rdrv_qs q_sign_drv q_sign 1k
rdrv_qm2 q_mag2_drv q_mag2 1k
rdrv_qm1 q_mag1_drv q_mag1 1k
rdrv_qm0 q_mag0_drv q_mag0 1k
