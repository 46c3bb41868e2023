* ==============================================================================
* residue_return_stimulus.sp  controls and input of residue_return
* ==============================================================================
* Written by python3 -m mahix.residue_return --stimulus, which holds the cycles.
.csparam t_end = 16858.55625n

Vp1      p1     0 PWL(
+ 0.00000n 0 540.34375n 0 541.34375n {vdd} 961.00000n {vdd}
+ 962.00000n 0 1501.84375n 0 1502.84375n {vdd} 1922.50000n {vdd}
+ 1923.50000n 0 2463.34375n 0 2464.34375n {vdd} 2884.00000n {vdd}
+ 2885.00000n 0 3424.84375n 0 3425.84375n {vdd} 3845.50000n {vdd}
+ 3846.50000n 0 4386.34375n 0 4387.34375n {vdd} 4807.00000n {vdd}
+ 4808.00000n 0 5347.84375n 0 5348.84375n {vdd} 5768.50000n {vdd}
+ 5769.50000n 0 6909.34375n 0 6910.34375n {vdd} 7330.00000n {vdd}
+ 7331.00000n 0 7870.84375n 0 7871.84375n {vdd} 8291.50000n {vdd}
+ 8292.50000n 0 9432.34375n 0 9433.34375n {vdd} 9853.00000n {vdd}
+ 9854.00000n 0 10393.84375n 0 10394.84375n {vdd} 10814.50000n {vdd}
+ 10815.50000n 0 11955.34375n 0 11956.34375n {vdd} 12376.00000n {vdd}
+ 12377.00000n 0 12916.84375n 0 12917.84375n {vdd} 13337.50000n {vdd}
+ 13338.50000n 0 14478.34375n 0 14479.34375n {vdd} 14899.00000n {vdd}
+ 14900.00000n 0 15439.84375n 0 15440.84375n {vdd} 15860.50000n {vdd}
+ 15861.50000n 0 16401.34375n 0 16402.34375n {vdd}
+ )
Vp1e     p1e    0 PWL(
+ 0.00000n {vdd} 2823.90625n {vdd} 2824.90625n 0 3424.84375n 0
+ 3425.84375n {vdd} 3785.40625n {vdd} 3786.40625n 0 4386.34375n 0
+ 4387.34375n {vdd} 4746.90625n {vdd} 4747.90625n 0 5347.84375n 0
+ 5348.84375n {vdd} 5708.40625n {vdd} 5709.40625n 0 6909.34375n 0
+ 6910.34375n {vdd} 7269.90625n {vdd} 7270.90625n 0 7870.84375n 0
+ 7871.84375n {vdd} 8231.40625n {vdd} 8232.40625n 0 9432.34375n 0
+ 9433.34375n {vdd} 9792.90625n {vdd} 9793.90625n 0 10393.84375n 0
+ 10394.84375n {vdd} 10754.40625n {vdd} 10755.40625n 0 11955.34375n 0
+ 11956.34375n {vdd} 12315.90625n {vdd} 12316.90625n 0 12916.84375n 0
+ 12917.84375n {vdd} 13277.40625n {vdd} 13278.40625n 0 14478.34375n 0
+ 14479.34375n {vdd} 14838.90625n {vdd} 14839.90625n 0 15439.84375n 0
+ 15440.84375n {vdd} 15800.40625n {vdd} 15801.40625n 0 16401.34375n 0
+ 16402.34375n {vdd} 16761.90625n {vdd} 16762.90625n 0
+ )
Vp2      p2     0 PWL(
+ 0.00000n 0 59.59375n 0 60.59375n {vdd} 480.25000n {vdd}
+ 481.25000n 0 1021.09375n 0 1022.09375n {vdd} 1441.75000n {vdd}
+ 1442.75000n 0 1982.59375n 0 1983.59375n {vdd} 2403.25000n {vdd}
+ 2404.25000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5287.75000n {vdd}
+ 5288.75000n 0 5828.59375n 0 5829.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 7810.75000n {vdd}
+ 7811.75000n 0 8351.59375n 0 8352.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10333.75000n {vdd}
+ 10334.75000n 0 10874.59375n 0 10875.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 12856.75000n {vdd}
+ 12857.75000n 0 13397.59375n 0 13398.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0 15920.59375n 0 15921.59375n {vdd} 16341.25000n {vdd}
+ 16342.25000n 0
+ )
Vp2e     p2e    0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3304.65625n {vdd}
+ 3305.65625n 0 3905.59375n 0 3906.59375n {vdd} 4266.15625n {vdd}
+ 4267.15625n 0 4867.09375n 0 4868.09375n {vdd} 5227.65625n {vdd}
+ 5228.65625n 0 5828.59375n 0 5829.59375n {vdd} 6789.15625n {vdd}
+ 6790.15625n 0 7390.09375n 0 7391.09375n {vdd} 7750.65625n {vdd}
+ 7751.65625n 0 8351.59375n 0 8352.59375n {vdd} 9312.15625n {vdd}
+ 9313.15625n 0 9913.09375n 0 9914.09375n {vdd} 10273.65625n {vdd}
+ 10274.65625n 0 10874.59375n 0 10875.59375n {vdd} 11835.15625n {vdd}
+ 11836.15625n 0 12436.09375n 0 12437.09375n {vdd} 12796.65625n {vdd}
+ 12797.65625n 0 13397.59375n 0 13398.59375n {vdd} 14358.15625n {vdd}
+ 14359.15625n 0 14959.09375n 0 14960.09375n {vdd} 15319.65625n {vdd}
+ 15320.65625n 0 15920.59375n 0 15921.59375n {vdd} 16281.15625n {vdd}
+ 16282.15625n 0
+ )
Vrsti    rsti   0 PWL(
+ 0.00000n {vdd} 2403.25000n {vdd} 2404.25000n 0
+ )
Vcmrst   cmrst  0 PWL(
+ 0.00000n {vdd} 1922.50000n {vdd} 1923.50000n 0
+ )
Vc2vi    c2vi   0 PWL(
+ 0.00000n 0 1982.59375n 0 1983.59375n {vdd} 2403.25000n {vdd}
+ 2404.25000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5287.75000n {vdd}
+ 5288.75000n 0 5828.59375n 0 5829.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 7810.75000n {vdd}
+ 7811.75000n 0 8351.59375n 0 8352.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10333.75000n {vdd}
+ 10334.75000n 0 10874.59375n 0 10875.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 12856.75000n {vdd}
+ 12857.75000n 0 13397.59375n 0 13398.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0 15920.59375n 0 15921.59375n {vdd} 16341.25000n {vdd}
+ 16342.25000n 0
+ )
Vc2vcm   c2vcm  0 PWL(
+ 0.00000n {vdd} 1922.50000n {vdd} 1923.50000n 0 2463.34375n 0
+ 2464.34375n {vdd} 2884.00000n {vdd} 2885.00000n 0 3424.84375n 0
+ 3425.84375n {vdd} 3845.50000n {vdd} 3846.50000n 0 4386.34375n 0
+ 4387.34375n {vdd} 4807.00000n {vdd} 4808.00000n 0 5347.84375n 0
+ 5348.84375n {vdd} 5768.50000n {vdd} 5769.50000n 0 6909.34375n 0
+ 6910.34375n {vdd} 7330.00000n {vdd} 7331.00000n 0 7870.84375n 0
+ 7871.84375n {vdd} 8291.50000n {vdd} 8292.50000n 0 9432.34375n 0
+ 9433.34375n {vdd} 9853.00000n {vdd} 9854.00000n 0 10393.84375n 0
+ 10394.84375n {vdd} 10814.50000n {vdd} 10815.50000n 0 11955.34375n 0
+ 11956.34375n {vdd} 12376.00000n {vdd} 12377.00000n 0 12916.84375n 0
+ 12917.84375n {vdd} 13337.50000n {vdd} 13338.50000n 0 14478.34375n 0
+ 14479.34375n {vdd} 14899.00000n {vdd} 14900.00000n 0 15439.84375n 0
+ 15440.84375n {vdd} 15860.50000n {vdd} 15861.50000n 0 16401.34375n 0
+ 16402.34375n {vdd}
+ )
Varst    arst   0 PWL(
+ 0.00000n {vdd} 1922.50000n {vdd} 1923.50000n 0 2463.34375n 0
+ 2464.34375n {vdd} 2884.00000n {vdd} 2885.00000n 0 3424.84375n 0
+ 3425.84375n {vdd} 3845.50000n {vdd} 3846.50000n 0 4386.34375n 0
+ 4387.34375n {vdd} 4807.00000n {vdd} 4808.00000n 0 5347.84375n 0
+ 5348.84375n {vdd} 5768.50000n {vdd} 5769.50000n 0 6909.34375n 0
+ 6910.34375n {vdd} 7330.00000n {vdd} 7331.00000n 0 7870.84375n 0
+ 7871.84375n {vdd} 8291.50000n {vdd} 8292.50000n 0 9432.34375n 0
+ 9433.34375n {vdd} 9853.00000n {vdd} 9854.00000n 0 10393.84375n 0
+ 10394.84375n {vdd} 10814.50000n {vdd} 10815.50000n 0 11955.34375n 0
+ 11956.34375n {vdd} 12376.00000n {vdd} 12377.00000n 0 12916.84375n 0
+ 12917.84375n {vdd} 13337.50000n {vdd} 13338.50000n 0 14478.34375n 0
+ 14479.34375n {vdd} 14899.00000n {vdd} 14900.00000n 0 15439.84375n 0
+ 15440.84375n {vdd} 15860.50000n {vdd} 15861.50000n 0 16401.34375n 0
+ 16402.34375n {vdd}
+ )
Vtopen   topen  0 PWL(
+ 0.00000n 0 1982.59375n 0 1983.59375n {vdd} 2343.15625n {vdd}
+ 2344.15625n 0 2944.09375n 0 2945.09375n {vdd} 3304.65625n {vdd}
+ 3305.65625n 0 3905.59375n 0 3906.59375n {vdd} 4266.15625n {vdd}
+ 4267.15625n 0 4867.09375n 0 4868.09375n {vdd} 5227.65625n {vdd}
+ 5228.65625n 0 5828.59375n 0 5829.59375n {vdd} 6789.15625n {vdd}
+ 6790.15625n 0 7390.09375n 0 7391.09375n {vdd} 7750.65625n {vdd}
+ 7751.65625n 0 8351.59375n 0 8352.59375n {vdd} 9312.15625n {vdd}
+ 9313.15625n 0 9913.09375n 0 9914.09375n {vdd} 10273.65625n {vdd}
+ 10274.65625n 0 10874.59375n 0 10875.59375n {vdd} 11835.15625n {vdd}
+ 11836.15625n 0 12436.09375n 0 12437.09375n {vdd} 12796.65625n {vdd}
+ 12797.65625n 0 13397.59375n 0 13398.59375n {vdd} 14358.15625n {vdd}
+ 14359.15625n 0 14959.09375n 0 14960.09375n {vdd} 15319.65625n {vdd}
+ 15320.65625n 0 15920.59375n 0 15921.59375n {vdd} 16281.15625n {vdd}
+ 16282.15625n 0
+ )
Vcdvg    cdvg   0 PWL(
+ 0.00000n 0 1982.59375n 0 1983.59375n {vdd} 2343.15625n {vdd}
+ 2344.15625n 0 2944.09375n 0 2945.09375n {vdd} 3304.65625n {vdd}
+ 3305.65625n 0 3905.59375n 0 3906.59375n {vdd} 4266.15625n {vdd}
+ 4267.15625n 0 4867.09375n 0 4868.09375n {vdd} 5227.65625n {vdd}
+ 5228.65625n 0 5828.59375n 0 5829.59375n {vdd} 6789.15625n {vdd}
+ 6790.15625n 0 7390.09375n 0 7391.09375n {vdd} 7750.65625n {vdd}
+ 7751.65625n 0 8351.59375n 0 8352.59375n {vdd} 9312.15625n {vdd}
+ 9313.15625n 0 9913.09375n 0 9914.09375n {vdd} 10273.65625n {vdd}
+ 10274.65625n 0 10874.59375n 0 10875.59375n {vdd} 11835.15625n {vdd}
+ 11836.15625n 0 12436.09375n 0 12437.09375n {vdd} 12796.65625n {vdd}
+ 12797.65625n 0 13397.59375n 0 13398.59375n {vdd} 14358.15625n {vdd}
+ 14359.15625n 0 14959.09375n 0 14960.09375n {vdd} 15319.65625n {vdd}
+ 15320.65625n 0 15920.59375n 0 15921.59375n {vdd} 16281.15625n {vdd}
+ 16282.15625n 0
+ )
Vcdvcm   cdvcm  0 PWL(
+ 0.00000n {vdd} 1922.50000n {vdd} 1923.50000n 0 2463.34375n 0
+ 2464.34375n {vdd} 2884.00000n {vdd} 2885.00000n 0 3424.84375n 0
+ 3425.84375n {vdd} 3845.50000n {vdd} 3846.50000n 0 4386.34375n 0
+ 4387.34375n {vdd} 4807.00000n {vdd} 4808.00000n 0 5347.84375n 0
+ 5348.84375n {vdd} 5768.50000n {vdd} 5769.50000n 0 6909.34375n 0
+ 6910.34375n {vdd} 7330.00000n {vdd} 7331.00000n 0 7870.84375n 0
+ 7871.84375n {vdd} 8291.50000n {vdd} 8292.50000n 0 9432.34375n 0
+ 9433.34375n {vdd} 9853.00000n {vdd} 9854.00000n 0 10393.84375n 0
+ 10394.84375n {vdd} 10814.50000n {vdd} 10815.50000n 0 11955.34375n 0
+ 11956.34375n {vdd} 12376.00000n {vdd} 12377.00000n 0 12916.84375n 0
+ 12917.84375n {vdd} 13337.50000n {vdd} 13338.50000n 0 14478.34375n 0
+ 14479.34375n {vdd} 14899.00000n {vdd} 14900.00000n 0 15439.84375n 0
+ 15440.84375n {vdd} 15860.50000n {vdd} 15861.50000n 0 16401.34375n 0
+ 16402.34375n {vdd}
+ )
Vcdrst   cdrst  0 PWL(
+ 0.00000n {vdd} 1922.50000n {vdd} 1923.50000n 0
+ )
Vsamp    samp   0 PWL(
+ 0.00000n 0 59.59375n 0 60.59375n {vdd} 480.25000n {vdd}
+ 481.25000n 0 1021.09375n 0 1022.09375n {vdd} 1441.75000n {vdd}
+ 1442.75000n 0 1982.59375n 0 1983.59375n {vdd} 2403.25000n {vdd}
+ 2404.25000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5287.75000n {vdd}
+ 5288.75000n 0 5828.59375n 0 5829.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 7810.75000n {vdd}
+ 7811.75000n 0 8351.59375n 0 8352.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10333.75000n {vdd}
+ 10334.75000n 0 10874.59375n 0 10875.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 12856.75000n {vdd}
+ 12857.75000n 0 13397.59375n 0 13398.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0 15920.59375n 0 15921.59375n {vdd} 16341.25000n {vdd}
+ 16342.25000n 0
+ )
Vqp2     qp2    0 PWL(
+ 0.00000n 0 2463.34375n 0 2464.34375n {vdd} 2944.09375n {vdd}
+ 2945.09375n 0 3424.84375n 0 3425.84375n {vdd} 3905.59375n {vdd}
+ 3906.59375n 0 4386.34375n 0 4387.34375n {vdd} 4867.09375n {vdd}
+ 4868.09375n 0 5347.84375n 0 5348.84375n {vdd} 5828.59375n {vdd}
+ 5829.59375n 0 6909.34375n 0 6910.34375n {vdd} 7390.09375n {vdd}
+ 7391.09375n 0 7870.84375n 0 7871.84375n {vdd} 8351.59375n {vdd}
+ 8352.59375n 0 9432.34375n 0 9433.34375n {vdd} 9913.09375n {vdd}
+ 9914.09375n 0 10393.84375n 0 10394.84375n {vdd} 10874.59375n {vdd}
+ 10875.59375n 0 11955.34375n 0 11956.34375n {vdd} 12436.09375n {vdd}
+ 12437.09375n 0 12916.84375n 0 12917.84375n {vdd} 13397.59375n {vdd}
+ 13398.59375n 0 14478.34375n 0 14479.34375n {vdd} 14959.09375n {vdd}
+ 14960.09375n 0 15439.84375n 0 15440.84375n {vdd} 15920.59375n {vdd}
+ 15921.59375n 0 16401.34375n 0 16402.34375n {vdd}
+ )
Vqp1     qp1    0 PWL(
+ 0.00000n 0 2583.53125n 0 2584.53125n {vdd} 2703.71875n {vdd}
+ 2704.71875n 0 3545.03125n 0 3546.03125n {vdd} 3665.21875n {vdd}
+ 3666.21875n 0 4506.53125n 0 4507.53125n {vdd} 4626.71875n {vdd}
+ 4627.71875n 0 5468.03125n 0 5469.03125n {vdd} 5588.21875n {vdd}
+ 5589.21875n 0 7029.53125n 0 7030.53125n {vdd} 7149.71875n {vdd}
+ 7150.71875n 0 7991.03125n 0 7992.03125n {vdd} 8111.21875n {vdd}
+ 8112.21875n 0 9552.53125n 0 9553.53125n {vdd} 9672.71875n {vdd}
+ 9673.71875n 0 10514.03125n 0 10515.03125n {vdd} 10634.21875n {vdd}
+ 10635.21875n 0 12075.53125n 0 12076.53125n {vdd} 12195.71875n {vdd}
+ 12196.71875n 0 13037.03125n 0 13038.03125n {vdd} 13157.21875n {vdd}
+ 13158.21875n 0 14598.53125n 0 14599.53125n {vdd} 14718.71875n {vdd}
+ 14719.71875n 0 15560.03125n 0 15561.03125n {vdd} 15680.21875n {vdd}
+ 15681.21875n 0 16521.53125n 0 16522.53125n {vdd} 16641.71875n {vdd}
+ 16642.71875n 0
+ )
Vqp0     qp0    0 PWL(
+ 0.00000n 0 2703.71875n 0 2704.71875n {vdd} 2823.90625n {vdd}
+ 2824.90625n 0 3665.21875n 0 3666.21875n {vdd} 3785.40625n {vdd}
+ 3786.40625n 0 4626.71875n 0 4627.71875n {vdd} 4746.90625n {vdd}
+ 4747.90625n 0 5588.21875n 0 5589.21875n {vdd} 5708.40625n {vdd}
+ 5709.40625n 0 7149.71875n 0 7150.71875n {vdd} 7269.90625n {vdd}
+ 7270.90625n 0 8111.21875n 0 8112.21875n {vdd} 8231.40625n {vdd}
+ 8232.40625n 0 9672.71875n 0 9673.71875n {vdd} 9792.90625n {vdd}
+ 9793.90625n 0 10634.21875n 0 10635.21875n {vdd} 10754.40625n {vdd}
+ 10755.40625n 0 12195.71875n 0 12196.71875n {vdd} 12315.90625n {vdd}
+ 12316.90625n 0 13157.21875n 0 13158.21875n {vdd} 13277.40625n {vdd}
+ 13278.40625n 0 14718.71875n 0 14719.71875n {vdd} 14838.90625n {vdd}
+ 14839.90625n 0 15680.21875n 0 15681.21875n {vdd} 15800.40625n {vdd}
+ 15801.40625n 0 16641.71875n 0 16642.71875n {vdd} 16761.90625n {vdd}
+ 16762.90625n 0
+ )
Vqn2     qn2    0 PWL(
+ 0.00000n 0
+ )
Vqn1     qn1    0 PWL(
+ 0.00000n 0 2463.34375n 0 2464.34375n {vdd} 2583.53125n {vdd}
+ 2584.53125n 0 2703.71875n 0 2704.71875n {vdd} 2944.09375n {vdd}
+ 2945.09375n 0 3424.84375n 0 3425.84375n {vdd} 3545.03125n {vdd}
+ 3546.03125n 0 3665.21875n 0 3666.21875n {vdd} 3905.59375n {vdd}
+ 3906.59375n 0 4386.34375n 0 4387.34375n {vdd} 4506.53125n {vdd}
+ 4507.53125n 0 4626.71875n 0 4627.71875n {vdd} 4867.09375n {vdd}
+ 4868.09375n 0 5347.84375n 0 5348.84375n {vdd} 5468.03125n {vdd}
+ 5469.03125n 0 5588.21875n 0 5589.21875n {vdd} 5828.59375n {vdd}
+ 5829.59375n 0 6909.34375n 0 6910.34375n {vdd} 7029.53125n {vdd}
+ 7030.53125n 0 7149.71875n 0 7150.71875n {vdd} 7390.09375n {vdd}
+ 7391.09375n 0 7870.84375n 0 7871.84375n {vdd} 7991.03125n {vdd}
+ 7992.03125n 0 8111.21875n 0 8112.21875n {vdd} 8351.59375n {vdd}
+ 8352.59375n 0 9432.34375n 0 9433.34375n {vdd} 9552.53125n {vdd}
+ 9553.53125n 0 9672.71875n 0 9673.71875n {vdd} 9913.09375n {vdd}
+ 9914.09375n 0 10393.84375n 0 10394.84375n {vdd} 10514.03125n {vdd}
+ 10515.03125n 0 10634.21875n 0 10635.21875n {vdd} 10874.59375n {vdd}
+ 10875.59375n 0 11955.34375n 0 11956.34375n {vdd} 12075.53125n {vdd}
+ 12076.53125n 0 12195.71875n 0 12196.71875n {vdd} 12436.09375n {vdd}
+ 12437.09375n 0 12916.84375n 0 12917.84375n {vdd} 13037.03125n {vdd}
+ 13038.03125n 0 13157.21875n 0 13158.21875n {vdd} 13397.59375n {vdd}
+ 13398.59375n 0 14478.34375n 0 14479.34375n {vdd} 14598.53125n {vdd}
+ 14599.53125n 0 14718.71875n 0 14719.71875n {vdd} 14959.09375n {vdd}
+ 14960.09375n 0 15439.84375n 0 15440.84375n {vdd} 15560.03125n {vdd}
+ 15561.03125n 0 15680.21875n 0 15681.21875n {vdd} 15920.59375n {vdd}
+ 15921.59375n 0 16401.34375n 0 16402.34375n {vdd} 16521.53125n {vdd}
+ 16522.53125n 0 16641.71875n 0 16642.71875n {vdd}
+ )
Vqn0     qn0    0 PWL(
+ 0.00000n 0 2463.34375n 0 2464.34375n {vdd} 2703.71875n {vdd}
+ 2704.71875n 0 2823.90625n 0 2824.90625n {vdd} 2944.09375n {vdd}
+ 2945.09375n 0 3424.84375n 0 3425.84375n {vdd} 3665.21875n {vdd}
+ 3666.21875n 0 3785.40625n 0 3786.40625n {vdd} 3905.59375n {vdd}
+ 3906.59375n 0 4386.34375n 0 4387.34375n {vdd} 4626.71875n {vdd}
+ 4627.71875n 0 4746.90625n 0 4747.90625n {vdd} 4867.09375n {vdd}
+ 4868.09375n 0 5347.84375n 0 5348.84375n {vdd} 5588.21875n {vdd}
+ 5589.21875n 0 5708.40625n 0 5709.40625n {vdd} 5828.59375n {vdd}
+ 5829.59375n 0 6909.34375n 0 6910.34375n {vdd} 7149.71875n {vdd}
+ 7150.71875n 0 7269.90625n 0 7270.90625n {vdd} 7390.09375n {vdd}
+ 7391.09375n 0 7870.84375n 0 7871.84375n {vdd} 8111.21875n {vdd}
+ 8112.21875n 0 8231.40625n 0 8232.40625n {vdd} 8351.59375n {vdd}
+ 8352.59375n 0 9432.34375n 0 9433.34375n {vdd} 9672.71875n {vdd}
+ 9673.71875n 0 9792.90625n 0 9793.90625n {vdd} 9913.09375n {vdd}
+ 9914.09375n 0 10393.84375n 0 10394.84375n {vdd} 10634.21875n {vdd}
+ 10635.21875n 0 10754.40625n 0 10755.40625n {vdd} 10874.59375n {vdd}
+ 10875.59375n 0 11955.34375n 0 11956.34375n {vdd} 12195.71875n {vdd}
+ 12196.71875n 0 12315.90625n 0 12316.90625n {vdd} 12436.09375n {vdd}
+ 12437.09375n 0 12916.84375n 0 12917.84375n {vdd} 13157.21875n {vdd}
+ 13158.21875n 0 13277.40625n 0 13278.40625n {vdd} 13397.59375n {vdd}
+ 13398.59375n 0 14478.34375n 0 14479.34375n {vdd} 14718.71875n {vdd}
+ 14719.71875n 0 14838.90625n 0 14839.90625n {vdd} 14959.09375n {vdd}
+ 14960.09375n 0 15439.84375n 0 15440.84375n {vdd} 15680.21875n {vdd}
+ 15681.21875n 0 15800.40625n 0 15801.40625n {vdd} 15920.59375n {vdd}
+ 15921.59375n 0 16401.34375n 0 16402.34375n {vdd} 16641.71875n {vdd}
+ 16642.71875n 0 16761.90625n 0 16762.90625n {vdd}
+ )
Vdacp6   dacp6  0 PWL(
+ 0.00000n 0
+ )
Vdacp5   dacp5  0 PWL(
+ 0.00000n 0
+ )
Vdacp4   dacp4  0 PWL(
+ 0.00000n 0
+ )
Vdacp3   dacp3  0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5287.75000n {vdd}
+ 5288.75000n 0 5828.59375n 0 5829.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 7810.75000n {vdd}
+ 7811.75000n 0 8351.59375n 0 8352.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10333.75000n {vdd}
+ 10334.75000n 0 10874.59375n 0 10875.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 12856.75000n {vdd}
+ 12857.75000n 0 13397.59375n 0 13398.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0 15920.59375n 0 15921.59375n {vdd} 16341.25000n {vdd}
+ 16342.25000n 0
+ )
Vdacp2   dacp2  0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5287.75000n {vdd}
+ 5288.75000n 0 5828.59375n 0 5829.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 7810.75000n {vdd}
+ 7811.75000n 0 8351.59375n 0 8352.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10333.75000n {vdd}
+ 10334.75000n 0 10874.59375n 0 10875.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 12856.75000n {vdd}
+ 12857.75000n 0 13397.59375n 0 13398.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0 15920.59375n 0 15921.59375n {vdd} 16341.25000n {vdd}
+ 16342.25000n 0
+ )
Vdacp1   dacp1  0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5287.75000n {vdd}
+ 5288.75000n 0 5828.59375n 0 5829.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 7810.75000n {vdd}
+ 7811.75000n 0 8351.59375n 0 8352.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10333.75000n {vdd}
+ 10334.75000n 0 10874.59375n 0 10875.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 12856.75000n {vdd}
+ 12857.75000n 0 13397.59375n 0 13398.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0 15920.59375n 0 15921.59375n {vdd} 16341.25000n {vdd}
+ 16342.25000n 0
+ )
Vdacp0   dacp0  0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5287.75000n {vdd}
+ 5288.75000n 0 5828.59375n 0 5829.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 7810.75000n {vdd}
+ 7811.75000n 0 8351.59375n 0 8352.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10333.75000n {vdd}
+ 10334.75000n 0 10874.59375n 0 10875.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 12856.75000n {vdd}
+ 12857.75000n 0 13397.59375n 0 13398.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0 15920.59375n 0 15921.59375n {vdd} 16341.25000n {vdd}
+ 16342.25000n 0
+ )
Vdacn6   dacn6  0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5287.75000n {vdd}
+ 5288.75000n 0 5828.59375n 0 5829.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 7810.75000n {vdd}
+ 7811.75000n 0 8351.59375n 0 8352.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10333.75000n {vdd}
+ 10334.75000n 0 10874.59375n 0 10875.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 12856.75000n {vdd}
+ 12857.75000n 0 13397.59375n 0 13398.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0 15920.59375n 0 15921.59375n {vdd} 16341.25000n {vdd}
+ 16342.25000n 0
+ )
Vdacn5   dacn5  0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5287.75000n {vdd}
+ 5288.75000n 0 5828.59375n 0 5829.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 7810.75000n {vdd}
+ 7811.75000n 0 8351.59375n 0 8352.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10333.75000n {vdd}
+ 10334.75000n 0 10874.59375n 0 10875.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 12856.75000n {vdd}
+ 12857.75000n 0 13397.59375n 0 13398.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0 15920.59375n 0 15921.59375n {vdd} 16341.25000n {vdd}
+ 16342.25000n 0
+ )
Vdacn4   dacn4  0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5287.75000n {vdd}
+ 5288.75000n 0 5828.59375n 0 5829.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 7810.75000n {vdd}
+ 7811.75000n 0 8351.59375n 0 8352.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10333.75000n {vdd}
+ 10334.75000n 0 10874.59375n 0 10875.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 12856.75000n {vdd}
+ 12857.75000n 0 13397.59375n 0 13398.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0 15920.59375n 0 15921.59375n {vdd} 16341.25000n {vdd}
+ 16342.25000n 0
+ )
Vdacn3   dacn3  0 PWL(
+ 0.00000n 0
+ )
Vdacn2   dacn2  0 PWL(
+ 0.00000n 0
+ )
Vdacn1   dacn1  0 PWL(
+ 0.00000n 0
+ )
Vdacn0   dacn0  0 PWL(
+ 0.00000n 0
+ )

* differential input, changed between the sampling windows
VX       x_s    0 PWL(
+ 0.00000n 0.00000 1892.45313n 0.00000 1893.45313n 0.04749 2433.29688n 0.04749
+ 2434.29688n -0.04286 2853.95313n -0.04286 2854.95313n 0.12857 3394.79688n 0.12857
+ 3395.79688n 0.35714 3815.45313n 0.35714 3816.45313n 0.12857 4356.29688n 0.12857
+ 4357.29688n 0.07143 4776.95313n 0.07143 4777.95313n 0.12857 6879.29688n 0.12857
+ 6880.29688n 0.24286 7299.95313n 0.24286 7300.95313n 0.12857 9402.29687n 0.12857
+ 9403.29687n 0.01429 9822.95312n 0.01429 9823.95312n 0.12857 11925.29687n 0.12857
+ 11926.29687n 0.24286 12345.95312n 0.24286 12346.95312n 0.12857 13307.45312n 0.12857
+ 13308.45312n 0.12857 14448.29687n 0.12857 14449.29687n -0.10000 14868.95312n -0.10000
+ 14869.95312n 0.12857 15409.79687n 0.12857 15410.79687n 0.24286 15830.45312n 0.24286
+ 15831.45312n 0.12857 16791.95312n 0.12857 16792.95312n 0.00000
+ )

* the comparator is not strobed
Vstrobe  strobe 0 0
