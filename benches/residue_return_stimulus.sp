* ==============================================================================
* residue_return_stimulus.sp  controls and input of residue_return
* ==============================================================================
* Written by python3 -m mahix.residue_return --stimulus, which holds the cycles.
.csparam t_end = 15897.05625n

Vp1      p1     0 PWL(
+ 0.00000n 0 540.34375n 0 541.34375n {vdd} 961.00000n {vdd}
+ 962.00000n 0 1501.84375n 0 1502.84375n {vdd} 1922.50000n {vdd}
+ 1923.50000n 0 2463.34375n 0 2464.34375n {vdd} 2884.00000n {vdd}
+ 2885.00000n 0 3424.84375n 0 3425.84375n {vdd} 3845.50000n {vdd}
+ 3846.50000n 0 4386.34375n 0 4387.34375n {vdd} 4807.00000n {vdd}
+ 4808.00000n 0 5947.84375n 0 5948.84375n {vdd} 6368.50000n {vdd}
+ 6369.50000n 0 6909.34375n 0 6910.34375n {vdd} 7330.00000n {vdd}
+ 7331.00000n 0 8470.84375n 0 8471.84375n {vdd} 8891.50000n {vdd}
+ 8892.50000n 0 9432.34375n 0 9433.34375n {vdd} 9853.00000n {vdd}
+ 9854.00000n 0 10993.84375n 0 10994.84375n {vdd} 11414.50000n {vdd}
+ 11415.50000n 0 11955.34375n 0 11956.34375n {vdd} 12376.00000n {vdd}
+ 12377.00000n 0 13516.84375n 0 13517.84375n {vdd} 13937.50000n {vdd}
+ 13938.50000n 0 14478.34375n 0 14479.34375n {vdd} 14899.00000n {vdd}
+ 14900.00000n 0 15439.84375n 0 15440.84375n {vdd}
+ )
Vp1e     p1e    0 PWL(
+ 0.00000n {vdd} 1862.40625n {vdd} 1863.40625n 0 2463.34375n 0
+ 2464.34375n {vdd} 2823.90625n {vdd} 2824.90625n 0 3424.84375n 0
+ 3425.84375n {vdd} 3785.40625n {vdd} 3786.40625n 0 4386.34375n 0
+ 4387.34375n {vdd} 4746.90625n {vdd} 4747.90625n 0 5947.84375n 0
+ 5948.84375n {vdd} 6308.40625n {vdd} 6309.40625n 0 6909.34375n 0
+ 6910.34375n {vdd} 7269.90625n {vdd} 7270.90625n 0 8470.84375n 0
+ 8471.84375n {vdd} 8831.40625n {vdd} 8832.40625n 0 9432.34375n 0
+ 9433.34375n {vdd} 9792.90625n {vdd} 9793.90625n 0 10993.84375n 0
+ 10994.84375n {vdd} 11354.40625n {vdd} 11355.40625n 0 11955.34375n 0
+ 11956.34375n {vdd} 12315.90625n {vdd} 12316.90625n 0 13516.84375n 0
+ 13517.84375n {vdd} 13877.40625n {vdd} 13878.40625n 0 14478.34375n 0
+ 14479.34375n {vdd} 14838.90625n {vdd} 14839.90625n 0 15439.84375n 0
+ 15440.84375n {vdd} 15800.40625n {vdd} 15801.40625n 0
+ )
Vp2      p2     0 PWL(
+ 0.00000n 0 59.59375n 0 60.59375n {vdd} 480.25000n {vdd}
+ 481.25000n 0 1021.09375n 0 1022.09375n {vdd} 1441.75000n {vdd}
+ 1442.75000n 0 1982.59375n 0 1983.59375n {vdd} 2403.25000n {vdd}
+ 2404.25000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5887.75000n {vdd}
+ 5888.75000n 0 6428.59375n 0 6429.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10933.75000n {vdd}
+ 10934.75000n 0 11474.59375n 0 11475.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0
+ )
Vp2e     p2e    0 PWL(
+ 0.00000n 0 1982.59375n 0 1983.59375n {vdd} 2343.15625n {vdd}
+ 2344.15625n 0 2944.09375n 0 2945.09375n {vdd} 3304.65625n {vdd}
+ 3305.65625n 0 3905.59375n 0 3906.59375n {vdd} 4266.15625n {vdd}
+ 4267.15625n 0 4867.09375n 0 4868.09375n {vdd} 5827.65625n {vdd}
+ 5828.65625n 0 6428.59375n 0 6429.59375n {vdd} 6789.15625n {vdd}
+ 6790.15625n 0 7390.09375n 0 7391.09375n {vdd} 8350.65625n {vdd}
+ 8351.65625n 0 8951.59375n 0 8952.59375n {vdd} 9312.15625n {vdd}
+ 9313.15625n 0 9913.09375n 0 9914.09375n {vdd} 10873.65625n {vdd}
+ 10874.65625n 0 11474.59375n 0 11475.59375n {vdd} 11835.15625n {vdd}
+ 11836.15625n 0 12436.09375n 0 12437.09375n {vdd} 13396.65625n {vdd}
+ 13397.65625n 0 13997.59375n 0 13998.59375n {vdd} 14358.15625n {vdd}
+ 14359.15625n 0 14959.09375n 0 14960.09375n {vdd} 15319.65625n {vdd}
+ 15320.65625n 0
+ )
Vrsti    rsti   0 PWL(
+ 0.00000n {vdd} 1441.75000n {vdd} 1442.75000n 0
+ )
Vcmrst   cmrst  0 PWL(
+ 0.00000n {vdd} 961.00000n {vdd} 962.00000n 0
+ )
Vc2vi    c2vi   0 PWL(
+ 0.00000n 0 1021.09375n 0 1022.09375n {vdd} 1441.75000n {vdd}
+ 1442.75000n 0 1982.59375n 0 1983.59375n {vdd} 2403.25000n {vdd}
+ 2404.25000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5887.75000n {vdd}
+ 5888.75000n 0 6428.59375n 0 6429.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10933.75000n {vdd}
+ 10934.75000n 0 11474.59375n 0 11475.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0
+ )
Vc2vcm   c2vcm  0 PWL(
+ 0.00000n {vdd} 961.00000n {vdd} 962.00000n 0 1501.84375n 0
+ 1502.84375n {vdd} 1922.50000n {vdd} 1923.50000n 0 2463.34375n 0
+ 2464.34375n {vdd} 2884.00000n {vdd} 2885.00000n 0 3424.84375n 0
+ 3425.84375n {vdd} 3845.50000n {vdd} 3846.50000n 0 4386.34375n 0
+ 4387.34375n {vdd} 4807.00000n {vdd} 4808.00000n 0 5947.84375n 0
+ 5948.84375n {vdd} 6368.50000n {vdd} 6369.50000n 0 6909.34375n 0
+ 6910.34375n {vdd} 7330.00000n {vdd} 7331.00000n 0 8470.84375n 0
+ 8471.84375n {vdd} 8891.50000n {vdd} 8892.50000n 0 9432.34375n 0
+ 9433.34375n {vdd} 9853.00000n {vdd} 9854.00000n 0 10993.84375n 0
+ 10994.84375n {vdd} 11414.50000n {vdd} 11415.50000n 0 11955.34375n 0
+ 11956.34375n {vdd} 12376.00000n {vdd} 12377.00000n 0 13516.84375n 0
+ 13517.84375n {vdd} 13937.50000n {vdd} 13938.50000n 0 14478.34375n 0
+ 14479.34375n {vdd} 14899.00000n {vdd} 14900.00000n 0 15439.84375n 0
+ 15440.84375n {vdd}
+ )
Varst    arst   0 PWL(
+ 0.00000n {vdd} 961.00000n {vdd} 962.00000n 0 1501.84375n 0
+ 1502.84375n {vdd} 1922.50000n {vdd} 1923.50000n 0 2463.34375n 0
+ 2464.34375n {vdd} 2884.00000n {vdd} 2885.00000n 0 3424.84375n 0
+ 3425.84375n {vdd} 3845.50000n {vdd} 3846.50000n 0 4386.34375n 0
+ 4387.34375n {vdd} 4807.00000n {vdd} 4808.00000n 0 5947.84375n 0
+ 5948.84375n {vdd} 6368.50000n {vdd} 6369.50000n 0 6909.34375n 0
+ 6910.34375n {vdd} 7330.00000n {vdd} 7331.00000n 0 8470.84375n 0
+ 8471.84375n {vdd} 8891.50000n {vdd} 8892.50000n 0 9432.34375n 0
+ 9433.34375n {vdd} 9853.00000n {vdd} 9854.00000n 0 10993.84375n 0
+ 10994.84375n {vdd} 11414.50000n {vdd} 11415.50000n 0 11955.34375n 0
+ 11956.34375n {vdd} 12376.00000n {vdd} 12377.00000n 0 13516.84375n 0
+ 13517.84375n {vdd} 13937.50000n {vdd} 13938.50000n 0 14478.34375n 0
+ 14479.34375n {vdd} 14899.00000n {vdd} 14900.00000n 0 15439.84375n 0
+ 15440.84375n {vdd}
+ )
Vtopen   topen  0 PWL(
+ 0.00000n 0 1021.09375n 0 1022.09375n {vdd} 1381.65625n {vdd}
+ 1382.65625n 0 1982.59375n 0 1983.59375n {vdd} 2343.15625n {vdd}
+ 2344.15625n 0 2944.09375n 0 2945.09375n {vdd} 3304.65625n {vdd}
+ 3305.65625n 0 3905.59375n 0 3906.59375n {vdd} 4266.15625n {vdd}
+ 4267.15625n 0 4867.09375n 0 4868.09375n {vdd} 5827.65625n {vdd}
+ 5828.65625n 0 6428.59375n 0 6429.59375n {vdd} 6789.15625n {vdd}
+ 6790.15625n 0 7390.09375n 0 7391.09375n {vdd} 8350.65625n {vdd}
+ 8351.65625n 0 8951.59375n 0 8952.59375n {vdd} 9312.15625n {vdd}
+ 9313.15625n 0 9913.09375n 0 9914.09375n {vdd} 10873.65625n {vdd}
+ 10874.65625n 0 11474.59375n 0 11475.59375n {vdd} 11835.15625n {vdd}
+ 11836.15625n 0 12436.09375n 0 12437.09375n {vdd} 13396.65625n {vdd}
+ 13397.65625n 0 13997.59375n 0 13998.59375n {vdd} 14358.15625n {vdd}
+ 14359.15625n 0 14959.09375n 0 14960.09375n {vdd} 15319.65625n {vdd}
+ 15320.65625n 0
+ )
Vcdvg    cdvg   0 PWL(
+ 0.00000n 0 1021.09375n 0 1022.09375n {vdd} 1381.65625n {vdd}
+ 1382.65625n 0 1982.59375n 0 1983.59375n {vdd} 2343.15625n {vdd}
+ 2344.15625n 0 2944.09375n 0 2945.09375n {vdd} 3304.65625n {vdd}
+ 3305.65625n 0 3905.59375n 0 3906.59375n {vdd} 4266.15625n {vdd}
+ 4267.15625n 0 4867.09375n 0 4868.09375n {vdd} 5827.65625n {vdd}
+ 5828.65625n 0 6428.59375n 0 6429.59375n {vdd} 6789.15625n {vdd}
+ 6790.15625n 0 7390.09375n 0 7391.09375n {vdd} 8350.65625n {vdd}
+ 8351.65625n 0 8951.59375n 0 8952.59375n {vdd} 9312.15625n {vdd}
+ 9313.15625n 0 9913.09375n 0 9914.09375n {vdd} 10873.65625n {vdd}
+ 10874.65625n 0 11474.59375n 0 11475.59375n {vdd} 11835.15625n {vdd}
+ 11836.15625n 0 12436.09375n 0 12437.09375n {vdd} 13396.65625n {vdd}
+ 13397.65625n 0 13997.59375n 0 13998.59375n {vdd} 14358.15625n {vdd}
+ 14359.15625n 0 14959.09375n 0 14960.09375n {vdd} 15319.65625n {vdd}
+ 15320.65625n 0
+ )
Vcdvcm   cdvcm  0 PWL(
+ 0.00000n {vdd} 961.00000n {vdd} 962.00000n 0 1501.84375n 0
+ 1502.84375n {vdd} 1922.50000n {vdd} 1923.50000n 0 2463.34375n 0
+ 2464.34375n {vdd} 2884.00000n {vdd} 2885.00000n 0 3424.84375n 0
+ 3425.84375n {vdd} 3845.50000n {vdd} 3846.50000n 0 4386.34375n 0
+ 4387.34375n {vdd} 4807.00000n {vdd} 4808.00000n 0 5947.84375n 0
+ 5948.84375n {vdd} 6368.50000n {vdd} 6369.50000n 0 6909.34375n 0
+ 6910.34375n {vdd} 7330.00000n {vdd} 7331.00000n 0 8470.84375n 0
+ 8471.84375n {vdd} 8891.50000n {vdd} 8892.50000n 0 9432.34375n 0
+ 9433.34375n {vdd} 9853.00000n {vdd} 9854.00000n 0 10993.84375n 0
+ 10994.84375n {vdd} 11414.50000n {vdd} 11415.50000n 0 11955.34375n 0
+ 11956.34375n {vdd} 12376.00000n {vdd} 12377.00000n 0 13516.84375n 0
+ 13517.84375n {vdd} 13937.50000n {vdd} 13938.50000n 0 14478.34375n 0
+ 14479.34375n {vdd} 14899.00000n {vdd} 14900.00000n 0 15439.84375n 0
+ 15440.84375n {vdd}
+ )
Vcdrst   cdrst  0 PWL(
+ 0.00000n {vdd} 961.00000n {vdd} 962.00000n 0
+ )
Vsamp    samp   0 PWL(
+ 0.00000n 0 59.59375n 0 60.59375n {vdd} 480.25000n {vdd}
+ 481.25000n 0 1021.09375n 0 1022.09375n {vdd} 1441.75000n {vdd}
+ 1442.75000n 0 1982.59375n 0 1983.59375n {vdd} 2403.25000n {vdd}
+ 2404.25000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5887.75000n {vdd}
+ 5888.75000n 0 6428.59375n 0 6429.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10933.75000n {vdd}
+ 10934.75000n 0 11474.59375n 0 11475.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0
+ )
Vqp2     qp2    0 PWL(
+ 0.00000n 0 1501.84375n 0 1502.84375n {vdd} 1982.59375n {vdd}
+ 1983.59375n 0 2463.34375n 0 2464.34375n {vdd} 2944.09375n {vdd}
+ 2945.09375n 0 3424.84375n 0 3425.84375n {vdd} 3905.59375n {vdd}
+ 3906.59375n 0 4386.34375n 0 4387.34375n {vdd} 4867.09375n {vdd}
+ 4868.09375n 0 5947.84375n 0 5948.84375n {vdd} 6428.59375n {vdd}
+ 6429.59375n 0 6909.34375n 0 6910.34375n {vdd} 7390.09375n {vdd}
+ 7391.09375n 0 8470.84375n 0 8471.84375n {vdd} 8951.59375n {vdd}
+ 8952.59375n 0 9432.34375n 0 9433.34375n {vdd} 9913.09375n {vdd}
+ 9914.09375n 0 10993.84375n 0 10994.84375n {vdd} 11474.59375n {vdd}
+ 11475.59375n 0 11955.34375n 0 11956.34375n {vdd} 12436.09375n {vdd}
+ 12437.09375n 0 13516.84375n 0 13517.84375n {vdd} 13997.59375n {vdd}
+ 13998.59375n 0 14478.34375n 0 14479.34375n {vdd} 14959.09375n {vdd}
+ 14960.09375n 0 15439.84375n 0 15440.84375n {vdd}
+ )
Vqp1     qp1    0 PWL(
+ 0.00000n 0 1622.03125n 0 1623.03125n {vdd} 1742.21875n {vdd}
+ 1743.21875n 0 2583.53125n 0 2584.53125n {vdd} 2703.71875n {vdd}
+ 2704.71875n 0 3545.03125n 0 3546.03125n {vdd} 3665.21875n {vdd}
+ 3666.21875n 0 4506.53125n 0 4507.53125n {vdd} 4626.71875n {vdd}
+ 4627.71875n 0 6068.03125n 0 6069.03125n {vdd} 6188.21875n {vdd}
+ 6189.21875n 0 7029.53125n 0 7030.53125n {vdd} 7149.71875n {vdd}
+ 7150.71875n 0 8591.03125n 0 8592.03125n {vdd} 8711.21875n {vdd}
+ 8712.21875n 0 9552.53125n 0 9553.53125n {vdd} 9672.71875n {vdd}
+ 9673.71875n 0 11114.03125n 0 11115.03125n {vdd} 11234.21875n {vdd}
+ 11235.21875n 0 12075.53125n 0 12076.53125n {vdd} 12195.71875n {vdd}
+ 12196.71875n 0 13637.03125n 0 13638.03125n {vdd} 13757.21875n {vdd}
+ 13758.21875n 0 14598.53125n 0 14599.53125n {vdd} 14718.71875n {vdd}
+ 14719.71875n 0 15560.03125n 0 15561.03125n {vdd} 15680.21875n {vdd}
+ 15681.21875n 0
+ )
Vqp0     qp0    0 PWL(
+ 0.00000n 0 1742.21875n 0 1743.21875n {vdd} 1862.40625n {vdd}
+ 1863.40625n 0 2703.71875n 0 2704.71875n {vdd} 2823.90625n {vdd}
+ 2824.90625n 0 3665.21875n 0 3666.21875n {vdd} 3785.40625n {vdd}
+ 3786.40625n 0 4626.71875n 0 4627.71875n {vdd} 4746.90625n {vdd}
+ 4747.90625n 0 6188.21875n 0 6189.21875n {vdd} 6308.40625n {vdd}
+ 6309.40625n 0 7149.71875n 0 7150.71875n {vdd} 7269.90625n {vdd}
+ 7270.90625n 0 8711.21875n 0 8712.21875n {vdd} 8831.40625n {vdd}
+ 8832.40625n 0 9672.71875n 0 9673.71875n {vdd} 9792.90625n {vdd}
+ 9793.90625n 0 11234.21875n 0 11235.21875n {vdd} 11354.40625n {vdd}
+ 11355.40625n 0 12195.71875n 0 12196.71875n {vdd} 12315.90625n {vdd}
+ 12316.90625n 0 13757.21875n 0 13758.21875n {vdd} 13877.40625n {vdd}
+ 13878.40625n 0 14718.71875n 0 14719.71875n {vdd} 14838.90625n {vdd}
+ 14839.90625n 0 15680.21875n 0 15681.21875n {vdd} 15800.40625n {vdd}
+ 15801.40625n 0
+ )
Vqn2     qn2    0 PWL(
+ 0.00000n 0
+ )
Vqn1     qn1    0 PWL(
+ 0.00000n 0 1501.84375n 0 1502.84375n {vdd} 1622.03125n {vdd}
+ 1623.03125n 0 1742.21875n 0 1743.21875n {vdd} 1982.59375n {vdd}
+ 1983.59375n 0 2463.34375n 0 2464.34375n {vdd} 2583.53125n {vdd}
+ 2584.53125n 0 2703.71875n 0 2704.71875n {vdd} 2944.09375n {vdd}
+ 2945.09375n 0 3424.84375n 0 3425.84375n {vdd} 3545.03125n {vdd}
+ 3546.03125n 0 3665.21875n 0 3666.21875n {vdd} 3905.59375n {vdd}
+ 3906.59375n 0 4386.34375n 0 4387.34375n {vdd} 4506.53125n {vdd}
+ 4507.53125n 0 4626.71875n 0 4627.71875n {vdd} 4867.09375n {vdd}
+ 4868.09375n 0 5947.84375n 0 5948.84375n {vdd} 6068.03125n {vdd}
+ 6069.03125n 0 6188.21875n 0 6189.21875n {vdd} 6428.59375n {vdd}
+ 6429.59375n 0 6909.34375n 0 6910.34375n {vdd} 7029.53125n {vdd}
+ 7030.53125n 0 7149.71875n 0 7150.71875n {vdd} 7390.09375n {vdd}
+ 7391.09375n 0 8470.84375n 0 8471.84375n {vdd} 8591.03125n {vdd}
+ 8592.03125n 0 8711.21875n 0 8712.21875n {vdd} 8951.59375n {vdd}
+ 8952.59375n 0 9432.34375n 0 9433.34375n {vdd} 9552.53125n {vdd}
+ 9553.53125n 0 9672.71875n 0 9673.71875n {vdd} 9913.09375n {vdd}
+ 9914.09375n 0 10993.84375n 0 10994.84375n {vdd} 11114.03125n {vdd}
+ 11115.03125n 0 11234.21875n 0 11235.21875n {vdd} 11474.59375n {vdd}
+ 11475.59375n 0 11955.34375n 0 11956.34375n {vdd} 12075.53125n {vdd}
+ 12076.53125n 0 12195.71875n 0 12196.71875n {vdd} 12436.09375n {vdd}
+ 12437.09375n 0 13516.84375n 0 13517.84375n {vdd} 13637.03125n {vdd}
+ 13638.03125n 0 13757.21875n 0 13758.21875n {vdd} 13997.59375n {vdd}
+ 13998.59375n 0 14478.34375n 0 14479.34375n {vdd} 14598.53125n {vdd}
+ 14599.53125n 0 14718.71875n 0 14719.71875n {vdd} 14959.09375n {vdd}
+ 14960.09375n 0 15439.84375n 0 15440.84375n {vdd} 15560.03125n {vdd}
+ 15561.03125n 0 15680.21875n 0 15681.21875n {vdd}
+ )
Vqn0     qn0    0 PWL(
+ 0.00000n 0 1501.84375n 0 1502.84375n {vdd} 1742.21875n {vdd}
+ 1743.21875n 0 1862.40625n 0 1863.40625n {vdd} 1982.59375n {vdd}
+ 1983.59375n 0 2463.34375n 0 2464.34375n {vdd} 2703.71875n {vdd}
+ 2704.71875n 0 2823.90625n 0 2824.90625n {vdd} 2944.09375n {vdd}
+ 2945.09375n 0 3424.84375n 0 3425.84375n {vdd} 3665.21875n {vdd}
+ 3666.21875n 0 3785.40625n 0 3786.40625n {vdd} 3905.59375n {vdd}
+ 3906.59375n 0 4386.34375n 0 4387.34375n {vdd} 4626.71875n {vdd}
+ 4627.71875n 0 4746.90625n 0 4747.90625n {vdd} 4867.09375n {vdd}
+ 4868.09375n 0 5947.84375n 0 5948.84375n {vdd} 6188.21875n {vdd}
+ 6189.21875n 0 6308.40625n 0 6309.40625n {vdd} 6428.59375n {vdd}
+ 6429.59375n 0 6909.34375n 0 6910.34375n {vdd} 7149.71875n {vdd}
+ 7150.71875n 0 7269.90625n 0 7270.90625n {vdd} 7390.09375n {vdd}
+ 7391.09375n 0 8470.84375n 0 8471.84375n {vdd} 8711.21875n {vdd}
+ 8712.21875n 0 8831.40625n 0 8832.40625n {vdd} 8951.59375n {vdd}
+ 8952.59375n 0 9432.34375n 0 9433.34375n {vdd} 9672.71875n {vdd}
+ 9673.71875n 0 9792.90625n 0 9793.90625n {vdd} 9913.09375n {vdd}
+ 9914.09375n 0 10993.84375n 0 10994.84375n {vdd} 11234.21875n {vdd}
+ 11235.21875n 0 11354.40625n 0 11355.40625n {vdd} 11474.59375n {vdd}
+ 11475.59375n 0 11955.34375n 0 11956.34375n {vdd} 12195.71875n {vdd}
+ 12196.71875n 0 12315.90625n 0 12316.90625n {vdd} 12436.09375n {vdd}
+ 12437.09375n 0 13516.84375n 0 13517.84375n {vdd} 13757.21875n {vdd}
+ 13758.21875n 0 13877.40625n 0 13878.40625n {vdd} 13997.59375n {vdd}
+ 13998.59375n 0 14478.34375n 0 14479.34375n {vdd} 14718.71875n {vdd}
+ 14719.71875n 0 14838.90625n 0 14839.90625n {vdd} 14959.09375n {vdd}
+ 14960.09375n 0 15439.84375n 0 15440.84375n {vdd} 15680.21875n {vdd}
+ 15681.21875n 0 15800.40625n 0 15801.40625n {vdd}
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
+ 0.00000n 0 1982.59375n 0 1983.59375n {vdd} 2403.25000n {vdd}
+ 2404.25000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5887.75000n {vdd}
+ 5888.75000n 0 6428.59375n 0 6429.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10933.75000n {vdd}
+ 10934.75000n 0 11474.59375n 0 11475.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0
+ )
Vdacp2   dacp2  0 PWL(
+ 0.00000n 0 1982.59375n 0 1983.59375n {vdd} 2403.25000n {vdd}
+ 2404.25000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5887.75000n {vdd}
+ 5888.75000n 0 6428.59375n 0 6429.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10933.75000n {vdd}
+ 10934.75000n 0 11474.59375n 0 11475.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0
+ )
Vdacp1   dacp1  0 PWL(
+ 0.00000n 0 1982.59375n 0 1983.59375n {vdd} 2403.25000n {vdd}
+ 2404.25000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5887.75000n {vdd}
+ 5888.75000n 0 6428.59375n 0 6429.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10933.75000n {vdd}
+ 10934.75000n 0 11474.59375n 0 11475.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0
+ )
Vdacp0   dacp0  0 PWL(
+ 0.00000n 0 1982.59375n 0 1983.59375n {vdd} 2403.25000n {vdd}
+ 2404.25000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5887.75000n {vdd}
+ 5888.75000n 0 6428.59375n 0 6429.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10933.75000n {vdd}
+ 10934.75000n 0 11474.59375n 0 11475.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0
+ )
Vdacn6   dacn6  0 PWL(
+ 0.00000n 0 1982.59375n 0 1983.59375n {vdd} 2403.25000n {vdd}
+ 2404.25000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5887.75000n {vdd}
+ 5888.75000n 0 6428.59375n 0 6429.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10933.75000n {vdd}
+ 10934.75000n 0 11474.59375n 0 11475.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0
+ )
Vdacn5   dacn5  0 PWL(
+ 0.00000n 0 1982.59375n 0 1983.59375n {vdd} 2403.25000n {vdd}
+ 2404.25000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5887.75000n {vdd}
+ 5888.75000n 0 6428.59375n 0 6429.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10933.75000n {vdd}
+ 10934.75000n 0 11474.59375n 0 11475.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0
+ )
Vdacn4   dacn4  0 PWL(
+ 0.00000n 0 1982.59375n 0 1983.59375n {vdd} 2403.25000n {vdd}
+ 2404.25000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 5887.75000n {vdd}
+ 5888.75000n 0 6428.59375n 0 6429.59375n {vdd} 6849.25000n {vdd}
+ 6850.25000n 0 7390.09375n 0 7391.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 10933.75000n {vdd}
+ 10934.75000n 0 11474.59375n 0 11475.59375n {vdd} 11895.25000n {vdd}
+ 11896.25000n 0 12436.09375n 0 12437.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 14418.25000n {vdd}
+ 14419.25000n 0 14959.09375n 0 14960.09375n {vdd} 15379.75000n {vdd}
+ 15380.75000n 0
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
+ 0.00000n 0.00000 930.95313n 0.00000 931.95313n 0.04749 1471.79688n 0.04749
+ 1472.79688n -0.04286 1892.45313n -0.04286 1893.45313n 0.12857 2433.29688n 0.12857
+ 2434.29688n 0.35714 2853.95313n 0.35714 2854.95313n 0.12857 3394.79688n 0.12857
+ 3395.79688n 0.07143 3815.45313n 0.07143 3816.45313n 0.12857 5917.79688n 0.12857
+ 5918.79688n 0.24286 6338.45313n 0.24286 6339.45313n 0.12857 8440.79688n 0.12857
+ 8441.79688n 0.01429 8861.45312n 0.01429 8862.45312n 0.12857 10963.79687n 0.12857
+ 10964.79687n 0.24286 11384.45312n 0.24286 11385.45312n 0.12857 12345.95312n 0.12857
+ 12346.95312n 0.12857 13486.79687n 0.12857 13487.79687n -0.10000 13907.45312n -0.10000
+ 13908.45312n 0.12857 14448.29687n 0.12857 14449.29687n 0.24286 14868.95312n 0.24286
+ 14869.95312n 0.12857 15830.45312n 0.12857 15831.45312n 0.00000
+ )

* the comparator is not strobed
Vstrobe  strobe 0 0
