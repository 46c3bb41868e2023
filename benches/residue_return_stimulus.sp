* ==============================================================================
* residue_return_stimulus.sp  controls and input of residue_return
* ==============================================================================
* Written by python3 -m mahix.residue_return --stimulus, which holds the cycles.
.csparam t_end = 25266.05625n

Vp1      p1     0 PWL(
+ 0.00000n 0 540.34375n 0 541.34375n {vdd} 961.00000n {vdd}
+ 962.00000n 0 1501.84375n 0 1502.84375n {vdd} 1922.50000n {vdd}
+ 1923.50000n 0 2463.34375n 0 2464.34375n {vdd} 2884.00000n {vdd}
+ 2885.00000n 0 3424.84375n 0 3425.84375n {vdd} 3845.50000n {vdd}
+ 3846.50000n 0 4386.34375n 0 4387.34375n {vdd} 4807.00000n {vdd}
+ 4808.00000n 0 6547.84375n 0 6548.84375n {vdd} 6968.50000n {vdd}
+ 6969.50000n 0 7509.34375n 0 7510.34375n {vdd} 7930.00000n {vdd}
+ 7931.00000n 0 8470.84375n 0 8471.84375n {vdd} 8891.50000n {vdd}
+ 8892.50000n 0 9432.34375n 0 9433.34375n {vdd} 9853.00000n {vdd}
+ 9854.00000n 0 11593.84375n 0 11594.84375n {vdd} 12014.50000n {vdd}
+ 12015.50000n 0 12555.34375n 0 12556.34375n {vdd} 12976.00000n {vdd}
+ 12977.00000n 0 13516.84375n 0 13517.84375n {vdd} 13937.50000n {vdd}
+ 13938.50000n 0 15678.34375n 0 15679.34375n {vdd} 16099.00000n {vdd}
+ 16100.00000n 0 16639.84375n 0 16640.84375n {vdd} 17060.50000n {vdd}
+ 17061.50000n 0 17601.34375n 0 17602.34375n {vdd} 18022.00000n {vdd}
+ 18023.00000n 0 19762.84375n 0 19763.84375n {vdd} 20183.50000n {vdd}
+ 20184.50000n 0 20724.34375n 0 20725.34375n {vdd} 21145.00000n {vdd}
+ 21146.00000n 0 21685.84375n 0 21686.84375n {vdd} 22106.50000n {vdd}
+ 22107.50000n 0 23847.34375n 0 23848.34375n {vdd} 24268.00000n {vdd}
+ 24269.00000n 0 24808.84375n 0 24809.84375n {vdd}
+ )
Vp1e     p1e    0 PWL(
+ 0.00000n {vdd} 2823.90625n {vdd} 2824.90625n 0 3424.84375n 0
+ 3425.84375n {vdd} 3785.40625n {vdd} 3786.40625n 0 4386.34375n 0
+ 4387.34375n {vdd} 4746.90625n {vdd} 4747.90625n 0 6547.84375n 0
+ 6548.84375n {vdd} 6908.40625n {vdd} 6909.40625n 0 7509.34375n 0
+ 7510.34375n {vdd} 7869.90625n {vdd} 7870.90625n 0 8470.84375n 0
+ 8471.84375n {vdd} 8831.40625n {vdd} 8832.40625n 0 9432.34375n 0
+ 9433.34375n {vdd} 9792.90625n {vdd} 9793.90625n 0 11593.84375n 0
+ 11594.84375n {vdd} 11954.40625n {vdd} 11955.40625n 0 12555.34375n 0
+ 12556.34375n {vdd} 12915.90625n {vdd} 12916.90625n 0 13516.84375n 0
+ 13517.84375n {vdd} 13877.40625n {vdd} 13878.40625n 0 15678.34375n 0
+ 15679.34375n {vdd} 16038.90625n {vdd} 16039.90625n 0 16639.84375n 0
+ 16640.84375n {vdd} 17000.40625n {vdd} 17001.40625n 0 17601.34375n 0
+ 17602.34375n {vdd} 17961.90625n {vdd} 17962.90625n 0 19762.84375n 0
+ 19763.84375n {vdd} 20123.40625n {vdd} 20124.40625n 0 20724.34375n 0
+ 20725.34375n {vdd} 21084.90625n {vdd} 21085.90625n 0 21685.84375n 0
+ 21686.84375n {vdd} 22046.40625n {vdd} 22047.40625n 0 23847.34375n 0
+ 23848.34375n {vdd} 24207.90625n {vdd} 24208.90625n 0 24808.84375n 0
+ 24809.84375n {vdd} 25169.40625n {vdd} 25170.40625n 0
+ )
Vp2      p2     0 PWL(
+ 0.00000n 0 59.59375n 0 60.59375n {vdd} 480.25000n {vdd}
+ 481.25000n 0 1021.09375n 0 1022.09375n {vdd} 1441.75000n {vdd}
+ 1442.75000n 0 1982.59375n 0 1983.59375n {vdd} 2403.25000n {vdd}
+ 2404.25000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 6487.75000n {vdd}
+ 6488.75000n 0 7028.59375n 0 7029.59375n {vdd} 7449.25000n {vdd}
+ 7450.25000n 0 7990.09375n 0 7991.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 11533.75000n {vdd}
+ 11534.75000n 0 12074.59375n 0 12075.59375n {vdd} 12495.25000n {vdd}
+ 12496.25000n 0 13036.09375n 0 13037.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 15618.25000n {vdd}
+ 15619.25000n 0 16159.09375n 0 16160.09375n {vdd} 16579.75000n {vdd}
+ 16580.75000n 0 17120.59375n 0 17121.59375n {vdd} 17541.25000n {vdd}
+ 17542.25000n 0 18082.09375n 0 18083.09375n {vdd} 19702.75000n {vdd}
+ 19703.75000n 0 20243.59375n 0 20244.59375n {vdd} 20664.25000n {vdd}
+ 20665.25000n 0 21205.09375n 0 21206.09375n {vdd} 21625.75000n {vdd}
+ 21626.75000n 0 22166.59375n 0 22167.59375n {vdd} 23787.25000n {vdd}
+ 23788.25000n 0 24328.09375n 0 24329.09375n {vdd} 24748.75000n {vdd}
+ 24749.75000n 0
+ )
Vp2e     p2e    0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3304.65625n {vdd}
+ 3305.65625n 0 3905.59375n 0 3906.59375n {vdd} 4266.15625n {vdd}
+ 4267.15625n 0 4867.09375n 0 4868.09375n {vdd} 6427.65625n {vdd}
+ 6428.65625n 0 7028.59375n 0 7029.59375n {vdd} 7389.15625n {vdd}
+ 7390.15625n 0 7990.09375n 0 7991.09375n {vdd} 8350.65625n {vdd}
+ 8351.65625n 0 8951.59375n 0 8952.59375n {vdd} 9312.15625n {vdd}
+ 9313.15625n 0 9913.09375n 0 9914.09375n {vdd} 11473.65625n {vdd}
+ 11474.65625n 0 12074.59375n 0 12075.59375n {vdd} 12435.15625n {vdd}
+ 12436.15625n 0 13036.09375n 0 13037.09375n {vdd} 13396.65625n {vdd}
+ 13397.65625n 0 13997.59375n 0 13998.59375n {vdd} 15558.15625n {vdd}
+ 15559.15625n 0 16159.09375n 0 16160.09375n {vdd} 16519.65625n {vdd}
+ 16520.65625n 0 17120.59375n 0 17121.59375n {vdd} 17481.15625n {vdd}
+ 17482.15625n 0 18082.09375n 0 18083.09375n {vdd} 19642.65625n {vdd}
+ 19643.65625n 0 20243.59375n 0 20244.59375n {vdd} 20604.15625n {vdd}
+ 20605.15625n 0 21205.09375n 0 21206.09375n {vdd} 21565.65625n {vdd}
+ 21566.65625n 0 22166.59375n 0 22167.59375n {vdd} 23727.15625n {vdd}
+ 23728.15625n 0 24328.09375n 0 24329.09375n {vdd} 24688.65625n {vdd}
+ 24689.65625n 0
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
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 6487.75000n {vdd}
+ 6488.75000n 0 7028.59375n 0 7029.59375n {vdd} 7449.25000n {vdd}
+ 7450.25000n 0 7990.09375n 0 7991.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 11533.75000n {vdd}
+ 11534.75000n 0 12074.59375n 0 12075.59375n {vdd} 12495.25000n {vdd}
+ 12496.25000n 0 13036.09375n 0 13037.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 15618.25000n {vdd}
+ 15619.25000n 0 16159.09375n 0 16160.09375n {vdd} 16579.75000n {vdd}
+ 16580.75000n 0 17120.59375n 0 17121.59375n {vdd} 17541.25000n {vdd}
+ 17542.25000n 0 18082.09375n 0 18083.09375n {vdd} 19702.75000n {vdd}
+ 19703.75000n 0 20243.59375n 0 20244.59375n {vdd} 20664.25000n {vdd}
+ 20665.25000n 0 21205.09375n 0 21206.09375n {vdd} 21625.75000n {vdd}
+ 21626.75000n 0 22166.59375n 0 22167.59375n {vdd} 23787.25000n {vdd}
+ 23788.25000n 0 24328.09375n 0 24329.09375n {vdd} 24748.75000n {vdd}
+ 24749.75000n 0
+ )
Vc2vcm   c2vcm  0 PWL(
+ 0.00000n {vdd} 1922.50000n {vdd} 1923.50000n 0 2463.34375n 0
+ 2464.34375n {vdd} 2884.00000n {vdd} 2885.00000n 0 3424.84375n 0
+ 3425.84375n {vdd} 3845.50000n {vdd} 3846.50000n 0 4386.34375n 0
+ 4387.34375n {vdd} 4807.00000n {vdd} 4808.00000n 0 6547.84375n 0
+ 6548.84375n {vdd} 6968.50000n {vdd} 6969.50000n 0 7509.34375n 0
+ 7510.34375n {vdd} 7930.00000n {vdd} 7931.00000n 0 8470.84375n 0
+ 8471.84375n {vdd} 8891.50000n {vdd} 8892.50000n 0 9432.34375n 0
+ 9433.34375n {vdd} 9853.00000n {vdd} 9854.00000n 0 11593.84375n 0
+ 11594.84375n {vdd} 12014.50000n {vdd} 12015.50000n 0 12555.34375n 0
+ 12556.34375n {vdd} 12976.00000n {vdd} 12977.00000n 0 13516.84375n 0
+ 13517.84375n {vdd} 13937.50000n {vdd} 13938.50000n 0 15678.34375n 0
+ 15679.34375n {vdd} 16099.00000n {vdd} 16100.00000n 0 16639.84375n 0
+ 16640.84375n {vdd} 17060.50000n {vdd} 17061.50000n 0 17601.34375n 0
+ 17602.34375n {vdd} 18022.00000n {vdd} 18023.00000n 0 19762.84375n 0
+ 19763.84375n {vdd} 20183.50000n {vdd} 20184.50000n 0 20724.34375n 0
+ 20725.34375n {vdd} 21145.00000n {vdd} 21146.00000n 0 21685.84375n 0
+ 21686.84375n {vdd} 22106.50000n {vdd} 22107.50000n 0 23847.34375n 0
+ 23848.34375n {vdd} 24268.00000n {vdd} 24269.00000n 0 24808.84375n 0
+ 24809.84375n {vdd}
+ )
Varst    arst   0 PWL(
+ 0.00000n {vdd} 1922.50000n {vdd} 1923.50000n 0 2463.34375n 0
+ 2464.34375n {vdd} 2884.00000n {vdd} 2885.00000n 0 3424.84375n 0
+ 3425.84375n {vdd} 3845.50000n {vdd} 3846.50000n 0 4386.34375n 0
+ 4387.34375n {vdd} 4807.00000n {vdd} 4808.00000n 0 6547.84375n 0
+ 6548.84375n {vdd} 6968.50000n {vdd} 6969.50000n 0 7509.34375n 0
+ 7510.34375n {vdd} 7930.00000n {vdd} 7931.00000n 0 8470.84375n 0
+ 8471.84375n {vdd} 8891.50000n {vdd} 8892.50000n 0 9432.34375n 0
+ 9433.34375n {vdd} 9853.00000n {vdd} 9854.00000n 0 11593.84375n 0
+ 11594.84375n {vdd} 12014.50000n {vdd} 12015.50000n 0 12555.34375n 0
+ 12556.34375n {vdd} 12976.00000n {vdd} 12977.00000n 0 13516.84375n 0
+ 13517.84375n {vdd} 13937.50000n {vdd} 13938.50000n 0 15678.34375n 0
+ 15679.34375n {vdd} 16099.00000n {vdd} 16100.00000n 0 16639.84375n 0
+ 16640.84375n {vdd} 17060.50000n {vdd} 17061.50000n 0 17601.34375n 0
+ 17602.34375n {vdd} 18022.00000n {vdd} 18023.00000n 0 19762.84375n 0
+ 19763.84375n {vdd} 20183.50000n {vdd} 20184.50000n 0 20724.34375n 0
+ 20725.34375n {vdd} 21145.00000n {vdd} 21146.00000n 0 21685.84375n 0
+ 21686.84375n {vdd} 22106.50000n {vdd} 22107.50000n 0 23847.34375n 0
+ 23848.34375n {vdd} 24268.00000n {vdd} 24269.00000n 0 24808.84375n 0
+ 24809.84375n {vdd}
+ )
Vtopen   topen  0 PWL(
+ 0.00000n 0 1982.59375n 0 1983.59375n {vdd} 2343.15625n {vdd}
+ 2344.15625n 0 2944.09375n 0 2945.09375n {vdd} 3304.65625n {vdd}
+ 3305.65625n 0 3905.59375n 0 3906.59375n {vdd} 4266.15625n {vdd}
+ 4267.15625n 0 4867.09375n 0 4868.09375n {vdd} 6427.65625n {vdd}
+ 6428.65625n 0 7028.59375n 0 7029.59375n {vdd} 7389.15625n {vdd}
+ 7390.15625n 0 7990.09375n 0 7991.09375n {vdd} 8350.65625n {vdd}
+ 8351.65625n 0 8951.59375n 0 8952.59375n {vdd} 9312.15625n {vdd}
+ 9313.15625n 0 9913.09375n 0 9914.09375n {vdd} 11473.65625n {vdd}
+ 11474.65625n 0 12074.59375n 0 12075.59375n {vdd} 12435.15625n {vdd}
+ 12436.15625n 0 13036.09375n 0 13037.09375n {vdd} 13396.65625n {vdd}
+ 13397.65625n 0 13997.59375n 0 13998.59375n {vdd} 15558.15625n {vdd}
+ 15559.15625n 0 16159.09375n 0 16160.09375n {vdd} 16519.65625n {vdd}
+ 16520.65625n 0 17120.59375n 0 17121.59375n {vdd} 17481.15625n {vdd}
+ 17482.15625n 0 18082.09375n 0 18083.09375n {vdd} 19642.65625n {vdd}
+ 19643.65625n 0 20243.59375n 0 20244.59375n {vdd} 20604.15625n {vdd}
+ 20605.15625n 0 21205.09375n 0 21206.09375n {vdd} 21565.65625n {vdd}
+ 21566.65625n 0 22166.59375n 0 22167.59375n {vdd} 23727.15625n {vdd}
+ 23728.15625n 0 24328.09375n 0 24329.09375n {vdd} 24688.65625n {vdd}
+ 24689.65625n 0
+ )
Vcdvg    cdvg   0 PWL(
+ 0.00000n 0 1982.59375n 0 1983.59375n {vdd} 2343.15625n {vdd}
+ 2344.15625n 0 2944.09375n 0 2945.09375n {vdd} 3304.65625n {vdd}
+ 3305.65625n 0 3905.59375n 0 3906.59375n {vdd} 4266.15625n {vdd}
+ 4267.15625n 0 4867.09375n 0 4868.09375n {vdd} 6427.65625n {vdd}
+ 6428.65625n 0 7028.59375n 0 7029.59375n {vdd} 7389.15625n {vdd}
+ 7390.15625n 0 7990.09375n 0 7991.09375n {vdd} 8350.65625n {vdd}
+ 8351.65625n 0 8951.59375n 0 8952.59375n {vdd} 9312.15625n {vdd}
+ 9313.15625n 0 9913.09375n 0 9914.09375n {vdd} 11473.65625n {vdd}
+ 11474.65625n 0 12074.59375n 0 12075.59375n {vdd} 12435.15625n {vdd}
+ 12436.15625n 0 13036.09375n 0 13037.09375n {vdd} 13396.65625n {vdd}
+ 13397.65625n 0 13997.59375n 0 13998.59375n {vdd} 15558.15625n {vdd}
+ 15559.15625n 0 16159.09375n 0 16160.09375n {vdd} 16519.65625n {vdd}
+ 16520.65625n 0 17120.59375n 0 17121.59375n {vdd} 17481.15625n {vdd}
+ 17482.15625n 0 18082.09375n 0 18083.09375n {vdd} 19642.65625n {vdd}
+ 19643.65625n 0 20243.59375n 0 20244.59375n {vdd} 20604.15625n {vdd}
+ 20605.15625n 0 21205.09375n 0 21206.09375n {vdd} 21565.65625n {vdd}
+ 21566.65625n 0 22166.59375n 0 22167.59375n {vdd} 23727.15625n {vdd}
+ 23728.15625n 0 24328.09375n 0 24329.09375n {vdd} 24688.65625n {vdd}
+ 24689.65625n 0
+ )
Vcdvcm   cdvcm  0 PWL(
+ 0.00000n {vdd} 1922.50000n {vdd} 1923.50000n 0 2463.34375n 0
+ 2464.34375n {vdd} 2884.00000n {vdd} 2885.00000n 0 3424.84375n 0
+ 3425.84375n {vdd} 3845.50000n {vdd} 3846.50000n 0 4386.34375n 0
+ 4387.34375n {vdd} 4807.00000n {vdd} 4808.00000n 0 6547.84375n 0
+ 6548.84375n {vdd} 6968.50000n {vdd} 6969.50000n 0 7509.34375n 0
+ 7510.34375n {vdd} 7930.00000n {vdd} 7931.00000n 0 8470.84375n 0
+ 8471.84375n {vdd} 8891.50000n {vdd} 8892.50000n 0 9432.34375n 0
+ 9433.34375n {vdd} 9853.00000n {vdd} 9854.00000n 0 11593.84375n 0
+ 11594.84375n {vdd} 12014.50000n {vdd} 12015.50000n 0 12555.34375n 0
+ 12556.34375n {vdd} 12976.00000n {vdd} 12977.00000n 0 13516.84375n 0
+ 13517.84375n {vdd} 13937.50000n {vdd} 13938.50000n 0 15678.34375n 0
+ 15679.34375n {vdd} 16099.00000n {vdd} 16100.00000n 0 16639.84375n 0
+ 16640.84375n {vdd} 17060.50000n {vdd} 17061.50000n 0 17601.34375n 0
+ 17602.34375n {vdd} 18022.00000n {vdd} 18023.00000n 0 19762.84375n 0
+ 19763.84375n {vdd} 20183.50000n {vdd} 20184.50000n 0 20724.34375n 0
+ 20725.34375n {vdd} 21145.00000n {vdd} 21146.00000n 0 21685.84375n 0
+ 21686.84375n {vdd} 22106.50000n {vdd} 22107.50000n 0 23847.34375n 0
+ 23848.34375n {vdd} 24268.00000n {vdd} 24269.00000n 0 24808.84375n 0
+ 24809.84375n {vdd}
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
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 6487.75000n {vdd}
+ 6488.75000n 0 7028.59375n 0 7029.59375n {vdd} 7449.25000n {vdd}
+ 7450.25000n 0 7990.09375n 0 7991.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 11533.75000n {vdd}
+ 11534.75000n 0 12074.59375n 0 12075.59375n {vdd} 12495.25000n {vdd}
+ 12496.25000n 0 13036.09375n 0 13037.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 15618.25000n {vdd}
+ 15619.25000n 0 16159.09375n 0 16160.09375n {vdd} 16579.75000n {vdd}
+ 16580.75000n 0 17120.59375n 0 17121.59375n {vdd} 17541.25000n {vdd}
+ 17542.25000n 0 18082.09375n 0 18083.09375n {vdd} 19702.75000n {vdd}
+ 19703.75000n 0 20243.59375n 0 20244.59375n {vdd} 20664.25000n {vdd}
+ 20665.25000n 0 21205.09375n 0 21206.09375n {vdd} 21625.75000n {vdd}
+ 21626.75000n 0 22166.59375n 0 22167.59375n {vdd} 23787.25000n {vdd}
+ 23788.25000n 0 24328.09375n 0 24329.09375n {vdd} 24748.75000n {vdd}
+ 24749.75000n 0
+ )
Vqp2     qp2    0 PWL(
+ 0.00000n 0 2463.34375n 0 2464.34375n {vdd} 2944.09375n {vdd}
+ 2945.09375n 0 3424.84375n 0 3425.84375n {vdd} 3545.03125n {vdd}
+ 3546.03125n 0 4386.34375n 0 4387.34375n {vdd} 4867.09375n {vdd}
+ 4868.09375n 0 6547.84375n 0 6548.84375n {vdd} 6668.03125n {vdd}
+ 6669.03125n 0 7509.34375n 0 7510.34375n {vdd} 7990.09375n {vdd}
+ 7991.09375n 0 8470.84375n 0 8471.84375n {vdd} 8591.03125n {vdd}
+ 8592.03125n 0 9432.34375n 0 9433.34375n {vdd} 9913.09375n {vdd}
+ 9914.09375n 0 11593.84375n 0 11594.84375n {vdd} 12074.59375n {vdd}
+ 12075.59375n 0 12555.34375n 0 12556.34375n {vdd} 13036.09375n {vdd}
+ 13037.09375n 0 13516.84375n 0 13517.84375n {vdd} 13637.03125n {vdd}
+ 13638.03125n 0 15678.34375n 0 15679.34375n {vdd} 16159.09375n {vdd}
+ 16160.09375n 0 16639.84375n 0 16640.84375n {vdd} 16760.03125n {vdd}
+ 16761.03125n 0 17601.34375n 0 17602.34375n {vdd} 18082.09375n {vdd}
+ 18083.09375n 0 19762.84375n 0 19763.84375n {vdd} 20243.59375n {vdd}
+ 20244.59375n 0 20724.34375n 0 20725.34375n {vdd} 20844.53125n {vdd}
+ 20845.53125n 0 21685.84375n 0 21686.84375n {vdd} 21806.03125n {vdd}
+ 21807.03125n 0 23847.34375n 0 23848.34375n {vdd} 23967.53125n {vdd}
+ 23968.53125n 0 24808.84375n 0 24809.84375n {vdd}
+ )
Vqp1     qp1    0 PWL(
+ 0.00000n 0 2583.53125n 0 2584.53125n {vdd} 2703.71875n {vdd}
+ 2704.71875n 0 3545.03125n 0 3546.03125n {vdd} 3905.59375n {vdd}
+ 3906.59375n 0 4506.53125n 0 4507.53125n {vdd} 4626.71875n {vdd}
+ 4627.71875n 0 6668.03125n 0 6669.03125n {vdd} 7028.59375n {vdd}
+ 7029.59375n 0 7629.53125n 0 7630.53125n {vdd} 7749.71875n {vdd}
+ 7750.71875n 0 8591.03125n 0 8592.03125n {vdd} 8951.59375n {vdd}
+ 8952.59375n 0 9552.53125n 0 9553.53125n {vdd} 9672.71875n {vdd}
+ 9673.71875n 0 11714.03125n 0 11715.03125n {vdd} 11834.21875n {vdd}
+ 11835.21875n 0 12675.53125n 0 12676.53125n {vdd} 12795.71875n {vdd}
+ 12796.71875n 0 13637.03125n 0 13638.03125n {vdd} 13997.59375n {vdd}
+ 13998.59375n 0 15798.53125n 0 15799.53125n {vdd} 15918.71875n {vdd}
+ 15919.71875n 0 16760.03125n 0 16761.03125n {vdd} 17120.59375n {vdd}
+ 17121.59375n 0 17721.53125n 0 17722.53125n {vdd} 17841.71875n {vdd}
+ 17842.71875n 0 19883.03125n 0 19884.03125n {vdd} 20003.21875n {vdd}
+ 20004.21875n 0 20844.53125n 0 20845.53125n {vdd} 21205.09375n {vdd}
+ 21206.09375n 0 21806.03125n 0 21807.03125n {vdd} 22166.59375n {vdd}
+ 22167.59375n 0 23967.53125n 0 23968.53125n {vdd} 24328.09375n {vdd}
+ 24329.09375n 0 24929.03125n 0 24930.03125n {vdd} 25049.21875n {vdd}
+ 25050.21875n 0
+ )
Vqp0     qp0    0 PWL(
+ 0.00000n 0 2703.71875n 0 2704.71875n {vdd} 2823.90625n {vdd}
+ 2824.90625n 0 3665.21875n 0 3666.21875n {vdd} 3785.40625n {vdd}
+ 3786.40625n 0 4626.71875n 0 4627.71875n {vdd} 4867.09375n {vdd}
+ 4868.09375n 0 6788.21875n 0 6789.21875n {vdd} 7028.59375n {vdd}
+ 7029.59375n 0 7749.71875n 0 7750.71875n {vdd} 7869.90625n {vdd}
+ 7870.90625n 0 8711.21875n 0 8712.21875n {vdd} 8831.40625n {vdd}
+ 8832.40625n 0 9672.71875n 0 9673.71875n {vdd} 9792.90625n {vdd}
+ 9793.90625n 0 11834.21875n 0 11835.21875n {vdd} 11954.40625n {vdd}
+ 11955.40625n 0 12795.71875n 0 12796.71875n {vdd} 12915.90625n {vdd}
+ 12916.90625n 0 13757.21875n 0 13758.21875n {vdd} 13997.59375n {vdd}
+ 13998.59375n 0 15918.71875n 0 15919.71875n {vdd} 16038.90625n {vdd}
+ 16039.90625n 0 16880.21875n 0 16881.21875n {vdd} 17000.40625n {vdd}
+ 17001.40625n 0 17841.71875n 0 17842.71875n {vdd} 17961.90625n {vdd}
+ 17962.90625n 0 20003.21875n 0 20004.21875n {vdd} 20123.40625n {vdd}
+ 20124.40625n 0 20964.71875n 0 20965.71875n {vdd} 21205.09375n {vdd}
+ 21206.09375n 0 21926.21875n 0 21927.21875n {vdd} 22166.59375n {vdd}
+ 22167.59375n 0 24087.71875n 0 24088.71875n {vdd} 24207.90625n {vdd}
+ 24208.90625n 0 25049.21875n 0 25050.21875n {vdd} 25169.40625n {vdd}
+ 25170.40625n 0
+ )
Vqn2     qn2    0 PWL(
+ 0.00000n 0 3545.03125n 0 3546.03125n {vdd} 3905.59375n {vdd}
+ 3906.59375n 0 6668.03125n 0 6669.03125n {vdd} 7028.59375n {vdd}
+ 7029.59375n 0 8591.03125n 0 8592.03125n {vdd} 8951.59375n {vdd}
+ 8952.59375n 0 13637.03125n 0 13638.03125n {vdd} 13997.59375n {vdd}
+ 13998.59375n 0 16760.03125n 0 16761.03125n {vdd} 17120.59375n {vdd}
+ 17121.59375n 0 20844.53125n 0 20845.53125n {vdd} 21205.09375n {vdd}
+ 21206.09375n 0 21806.03125n 0 21807.03125n {vdd} 22166.59375n {vdd}
+ 22167.59375n 0 23967.53125n 0 23968.53125n {vdd} 24328.09375n {vdd}
+ 24329.09375n 0
+ )
Vqn1     qn1    0 PWL(
+ 0.00000n 0 2463.34375n 0 2464.34375n {vdd} 2583.53125n {vdd}
+ 2584.53125n 0 2703.71875n 0 2704.71875n {vdd} 2944.09375n {vdd}
+ 2945.09375n 0 3424.84375n 0 3425.84375n {vdd} 3545.03125n {vdd}
+ 3546.03125n 0 4386.34375n 0 4387.34375n {vdd} 4506.53125n {vdd}
+ 4507.53125n 0 4626.71875n 0 4627.71875n {vdd} 4867.09375n {vdd}
+ 4868.09375n 0 6547.84375n 0 6548.84375n {vdd} 6668.03125n {vdd}
+ 6669.03125n 0 7509.34375n 0 7510.34375n {vdd} 7629.53125n {vdd}
+ 7630.53125n 0 7749.71875n 0 7750.71875n {vdd} 7990.09375n {vdd}
+ 7991.09375n 0 8470.84375n 0 8471.84375n {vdd} 8591.03125n {vdd}
+ 8592.03125n 0 9432.34375n 0 9433.34375n {vdd} 9552.53125n {vdd}
+ 9553.53125n 0 9672.71875n 0 9673.71875n {vdd} 9913.09375n {vdd}
+ 9914.09375n 0 11593.84375n 0 11594.84375n {vdd} 11714.03125n {vdd}
+ 11715.03125n 0 11834.21875n 0 11835.21875n {vdd} 12074.59375n {vdd}
+ 12075.59375n 0 12555.34375n 0 12556.34375n {vdd} 12675.53125n {vdd}
+ 12676.53125n 0 12795.71875n 0 12796.71875n {vdd} 13036.09375n {vdd}
+ 13037.09375n 0 13516.84375n 0 13517.84375n {vdd} 13637.03125n {vdd}
+ 13638.03125n 0 15678.34375n 0 15679.34375n {vdd} 15798.53125n {vdd}
+ 15799.53125n 0 15918.71875n 0 15919.71875n {vdd} 16159.09375n {vdd}
+ 16160.09375n 0 16639.84375n 0 16640.84375n {vdd} 16760.03125n {vdd}
+ 16761.03125n 0 17601.34375n 0 17602.34375n {vdd} 17721.53125n {vdd}
+ 17722.53125n 0 17841.71875n 0 17842.71875n {vdd} 18082.09375n {vdd}
+ 18083.09375n 0 19762.84375n 0 19763.84375n {vdd} 19883.03125n {vdd}
+ 19884.03125n 0 20003.21875n 0 20004.21875n {vdd} 20243.59375n {vdd}
+ 20244.59375n 0 20724.34375n 0 20725.34375n {vdd} 20844.53125n {vdd}
+ 20845.53125n 0 21685.84375n 0 21686.84375n {vdd} 21806.03125n {vdd}
+ 21807.03125n 0 23847.34375n 0 23848.34375n {vdd} 23967.53125n {vdd}
+ 23968.53125n 0 24808.84375n 0 24809.84375n {vdd} 24929.03125n {vdd}
+ 24930.03125n 0 25049.21875n 0 25050.21875n {vdd}
+ )
Vqn0     qn0    0 PWL(
+ 0.00000n 0 2463.34375n 0 2464.34375n {vdd} 2703.71875n {vdd}
+ 2704.71875n 0 2823.90625n 0 2824.90625n {vdd} 2944.09375n {vdd}
+ 2945.09375n 0 3424.84375n 0 3425.84375n {vdd} 3665.21875n {vdd}
+ 3666.21875n 0 3785.40625n 0 3786.40625n {vdd} 3905.59375n {vdd}
+ 3906.59375n 0 4386.34375n 0 4387.34375n {vdd} 4626.71875n {vdd}
+ 4627.71875n 0 6547.84375n 0 6548.84375n {vdd} 6788.21875n {vdd}
+ 6789.21875n 0 7509.34375n 0 7510.34375n {vdd} 7749.71875n {vdd}
+ 7750.71875n 0 7869.90625n 0 7870.90625n {vdd} 7990.09375n {vdd}
+ 7991.09375n 0 8470.84375n 0 8471.84375n {vdd} 8711.21875n {vdd}
+ 8712.21875n 0 8831.40625n 0 8832.40625n {vdd} 8951.59375n {vdd}
+ 8952.59375n 0 9432.34375n 0 9433.34375n {vdd} 9672.71875n {vdd}
+ 9673.71875n 0 9792.90625n 0 9793.90625n {vdd} 9913.09375n {vdd}
+ 9914.09375n 0 11593.84375n 0 11594.84375n {vdd} 11834.21875n {vdd}
+ 11835.21875n 0 11954.40625n 0 11955.40625n {vdd} 12074.59375n {vdd}
+ 12075.59375n 0 12555.34375n 0 12556.34375n {vdd} 12795.71875n {vdd}
+ 12796.71875n 0 12915.90625n 0 12916.90625n {vdd} 13036.09375n {vdd}
+ 13037.09375n 0 13516.84375n 0 13517.84375n {vdd} 13757.21875n {vdd}
+ 13758.21875n 0 15678.34375n 0 15679.34375n {vdd} 15918.71875n {vdd}
+ 15919.71875n 0 16038.90625n 0 16039.90625n {vdd} 16159.09375n {vdd}
+ 16160.09375n 0 16639.84375n 0 16640.84375n {vdd} 16880.21875n {vdd}
+ 16881.21875n 0 17000.40625n 0 17001.40625n {vdd} 17120.59375n {vdd}
+ 17121.59375n 0 17601.34375n 0 17602.34375n {vdd} 17841.71875n {vdd}
+ 17842.71875n 0 17961.90625n 0 17962.90625n {vdd} 18082.09375n {vdd}
+ 18083.09375n 0 19762.84375n 0 19763.84375n {vdd} 20003.21875n {vdd}
+ 20004.21875n 0 20123.40625n 0 20124.40625n {vdd} 20243.59375n {vdd}
+ 20244.59375n 0 20724.34375n 0 20725.34375n {vdd} 20964.71875n {vdd}
+ 20965.71875n 0 21685.84375n 0 21686.84375n {vdd} 21926.21875n {vdd}
+ 21927.21875n 0 23847.34375n 0 23848.34375n {vdd} 24087.71875n {vdd}
+ 24088.71875n 0 24207.90625n 0 24208.90625n {vdd} 24328.09375n {vdd}
+ 24329.09375n 0 24808.84375n 0 24809.84375n {vdd} 25049.21875n {vdd}
+ 25050.21875n 0 25169.40625n 0 25170.40625n {vdd}
+ )
Vdacp6   dacp6  0 PWL(
+ 0.00000n 0
+ )
Vdacp5   dacp5  0 PWL(
+ 0.00000n 0
+ )
Vdacp4   dacp4  0 PWL(
+ 0.00000n 0 4867.09375n 0 4868.09375n {vdd} 6487.75000n {vdd}
+ 6488.75000n 0
+ )
Vdacp3   dacp3  0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 4867.09375n 0 4868.09375n {vdd} 6487.75000n {vdd}
+ 6488.75000n 0 7990.09375n 0 7991.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 9913.09375n 0 9914.09375n {vdd} 11533.75000n {vdd}
+ 11534.75000n 0 12074.59375n 0 12075.59375n {vdd} 12495.25000n {vdd}
+ 12496.25000n 0 13036.09375n 0 13037.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 16159.09375n 0 16160.09375n {vdd} 16579.75000n {vdd}
+ 16580.75000n 0 18082.09375n 0 18083.09375n {vdd} 19702.75000n {vdd}
+ 19703.75000n 0 20243.59375n 0 20244.59375n {vdd} 20664.25000n {vdd}
+ 20665.25000n 0
+ )
Vdacp2   dacp2  0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 4867.09375n 0 4868.09375n {vdd} 6487.75000n {vdd}
+ 6488.75000n 0 7028.59375n 0 7029.59375n {vdd} 7449.25000n {vdd}
+ 7450.25000n 0 7990.09375n 0 7991.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 9913.09375n 0 9914.09375n {vdd} 11533.75000n {vdd}
+ 11534.75000n 0 12074.59375n 0 12075.59375n {vdd} 12495.25000n {vdd}
+ 12496.25000n 0 13036.09375n 0 13037.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 15618.25000n {vdd}
+ 15619.25000n 0 16159.09375n 0 16160.09375n {vdd} 16579.75000n {vdd}
+ 16580.75000n 0 18082.09375n 0 18083.09375n {vdd} 19702.75000n {vdd}
+ 19703.75000n 0 20243.59375n 0 20244.59375n {vdd} 20664.25000n {vdd}
+ 20665.25000n 0 21205.09375n 0 21206.09375n {vdd} 21625.75000n {vdd}
+ 21626.75000n 0 22166.59375n 0 22167.59375n {vdd} 23787.25000n {vdd}
+ 23788.25000n 0
+ )
Vdacp1   dacp1  0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 6487.75000n {vdd}
+ 6488.75000n 0 7028.59375n 0 7029.59375n {vdd} 7449.25000n {vdd}
+ 7450.25000n 0 7990.09375n 0 7991.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 11533.75000n {vdd}
+ 11534.75000n 0 12074.59375n 0 12075.59375n {vdd} 12495.25000n {vdd}
+ 12496.25000n 0 13036.09375n 0 13037.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 15618.25000n {vdd}
+ 15619.25000n 0 16159.09375n 0 16160.09375n {vdd} 16579.75000n {vdd}
+ 16580.75000n 0 17120.59375n 0 17121.59375n {vdd} 17541.25000n {vdd}
+ 17542.25000n 0 18082.09375n 0 18083.09375n {vdd} 19702.75000n {vdd}
+ 19703.75000n 0 20243.59375n 0 20244.59375n {vdd} 20664.25000n {vdd}
+ 20665.25000n 0 21205.09375n 0 21206.09375n {vdd} 21625.75000n {vdd}
+ 21626.75000n 0 22166.59375n 0 22167.59375n {vdd} 23787.25000n {vdd}
+ 23788.25000n 0 24328.09375n 0 24329.09375n {vdd} 24748.75000n {vdd}
+ 24749.75000n 0
+ )
Vdacp0   dacp0  0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 6487.75000n {vdd}
+ 6488.75000n 0 7028.59375n 0 7029.59375n {vdd} 7449.25000n {vdd}
+ 7450.25000n 0 7990.09375n 0 7991.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 11533.75000n {vdd}
+ 11534.75000n 0 12074.59375n 0 12075.59375n {vdd} 12495.25000n {vdd}
+ 12496.25000n 0 13036.09375n 0 13037.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 15618.25000n {vdd}
+ 15619.25000n 0 16159.09375n 0 16160.09375n {vdd} 16579.75000n {vdd}
+ 16580.75000n 0 17120.59375n 0 17121.59375n {vdd} 17541.25000n {vdd}
+ 17542.25000n 0 18082.09375n 0 18083.09375n {vdd} 19702.75000n {vdd}
+ 19703.75000n 0 20243.59375n 0 20244.59375n {vdd} 20664.25000n {vdd}
+ 20665.25000n 0 21205.09375n 0 21206.09375n {vdd} 21625.75000n {vdd}
+ 21626.75000n 0 22166.59375n 0 22167.59375n {vdd} 23787.25000n {vdd}
+ 23788.25000n 0 24328.09375n 0 24329.09375n {vdd} 24748.75000n {vdd}
+ 24749.75000n 0
+ )
Vdacn6   dacn6  0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 6487.75000n {vdd}
+ 6488.75000n 0 7028.59375n 0 7029.59375n {vdd} 7449.25000n {vdd}
+ 7450.25000n 0 7990.09375n 0 7991.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 11533.75000n {vdd}
+ 11534.75000n 0 12074.59375n 0 12075.59375n {vdd} 12495.25000n {vdd}
+ 12496.25000n 0 13036.09375n 0 13037.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 15618.25000n {vdd}
+ 15619.25000n 0 16159.09375n 0 16160.09375n {vdd} 16579.75000n {vdd}
+ 16580.75000n 0 17120.59375n 0 17121.59375n {vdd} 17541.25000n {vdd}
+ 17542.25000n 0 18082.09375n 0 18083.09375n {vdd} 19702.75000n {vdd}
+ 19703.75000n 0 20243.59375n 0 20244.59375n {vdd} 20664.25000n {vdd}
+ 20665.25000n 0 21205.09375n 0 21206.09375n {vdd} 21625.75000n {vdd}
+ 21626.75000n 0 22166.59375n 0 22167.59375n {vdd} 23787.25000n {vdd}
+ 23788.25000n 0 24328.09375n 0 24329.09375n {vdd} 24748.75000n {vdd}
+ 24749.75000n 0
+ )
Vdacn5   dacn5  0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 4867.09375n 0 4868.09375n {vdd} 6487.75000n {vdd}
+ 6488.75000n 0 7028.59375n 0 7029.59375n {vdd} 7449.25000n {vdd}
+ 7450.25000n 0 7990.09375n 0 7991.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 11533.75000n {vdd}
+ 11534.75000n 0 12074.59375n 0 12075.59375n {vdd} 12495.25000n {vdd}
+ 12496.25000n 0 13036.09375n 0 13037.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 15618.25000n {vdd}
+ 15619.25000n 0 16159.09375n 0 16160.09375n {vdd} 16579.75000n {vdd}
+ 16580.75000n 0 17120.59375n 0 17121.59375n {vdd} 17541.25000n {vdd}
+ 17542.25000n 0 18082.09375n 0 18083.09375n {vdd} 19702.75000n {vdd}
+ 19703.75000n 0 20243.59375n 0 20244.59375n {vdd} 20664.25000n {vdd}
+ 20665.25000n 0 21205.09375n 0 21206.09375n {vdd} 21625.75000n {vdd}
+ 21626.75000n 0 22166.59375n 0 22167.59375n {vdd} 23787.25000n {vdd}
+ 23788.25000n 0 24328.09375n 0 24329.09375n {vdd} 24748.75000n {vdd}
+ 24749.75000n 0
+ )
Vdacn4   dacn4  0 PWL(
+ 0.00000n 0 2944.09375n 0 2945.09375n {vdd} 3364.75000n {vdd}
+ 3365.75000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 7028.59375n 0 7029.59375n {vdd} 7449.25000n {vdd}
+ 7450.25000n 0 7990.09375n 0 7991.09375n {vdd} 8410.75000n {vdd}
+ 8411.75000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 9913.09375n 0 9914.09375n {vdd} 11533.75000n {vdd}
+ 11534.75000n 0 12074.59375n 0 12075.59375n {vdd} 12495.25000n {vdd}
+ 12496.25000n 0 13036.09375n 0 13037.09375n {vdd} 13456.75000n {vdd}
+ 13457.75000n 0 13997.59375n 0 13998.59375n {vdd} 15618.25000n {vdd}
+ 15619.25000n 0 16159.09375n 0 16160.09375n {vdd} 16579.75000n {vdd}
+ 16580.75000n 0 17120.59375n 0 17121.59375n {vdd} 17541.25000n {vdd}
+ 17542.25000n 0 18082.09375n 0 18083.09375n {vdd} 19702.75000n {vdd}
+ 19703.75000n 0 20243.59375n 0 20244.59375n {vdd} 20664.25000n {vdd}
+ 20665.25000n 0 21205.09375n 0 21206.09375n {vdd} 21625.75000n {vdd}
+ 21626.75000n 0 22166.59375n 0 22167.59375n {vdd} 23787.25000n {vdd}
+ 23788.25000n 0 24328.09375n 0 24329.09375n {vdd} 24748.75000n {vdd}
+ 24749.75000n 0
+ )
Vdacn3   dacn3  0 PWL(
+ 0.00000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 7028.59375n 0 7029.59375n {vdd} 7449.25000n {vdd}
+ 7450.25000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 13997.59375n 0 13998.59375n {vdd} 15618.25000n {vdd}
+ 15619.25000n 0 17120.59375n 0 17121.59375n {vdd} 17541.25000n {vdd}
+ 17542.25000n 0 21205.09375n 0 21206.09375n {vdd} 21625.75000n {vdd}
+ 21626.75000n 0 22166.59375n 0 22167.59375n {vdd} 23787.25000n {vdd}
+ 23788.25000n 0 24328.09375n 0 24329.09375n {vdd} 24748.75000n {vdd}
+ 24749.75000n 0
+ )
Vdacn2   dacn2  0 PWL(
+ 0.00000n 0 3905.59375n 0 3906.59375n {vdd} 4326.25000n {vdd}
+ 4327.25000n 0 8951.59375n 0 8952.59375n {vdd} 9372.25000n {vdd}
+ 9373.25000n 0 17120.59375n 0 17121.59375n {vdd} 17541.25000n {vdd}
+ 17542.25000n 0 24328.09375n 0 24329.09375n {vdd} 24748.75000n {vdd}
+ 24749.75000n 0
+ )
Vdacn1   dacn1  0 PWL(
+ 0.00000n 0
+ )
Vdacn0   dacn0  0 PWL(
+ 0.00000n 0
+ )

* differential input, changed between the sampling windows
VX       x_s    0 PWL(
+ 0.00000n 0.00000 1892.45313n 0.00000 1893.45313n 0.00695 2433.29688n 0.00695
+ 2434.29688n 0.01429 2853.95313n 0.01429 2854.95313n -0.00734 3394.79688n -0.00734
+ 3395.79688n -0.15714 3815.45313n -0.15714 3816.45313n -0.15483 4356.29688n -0.15483
+ 4357.29688n 0.38571 4776.95313n 0.38571 4777.95313n -0.10154 6517.79688n -0.10154
+ 6518.79688n -0.12857 6938.45313n -0.12857 6939.45313n 0.15560 7479.29688n 0.15560
+ 7480.29688n -0.10000 7899.95313n -0.10000 7900.95313n -0.00734 8440.79687n -0.00734
+ 8441.79687n -0.15714 8861.45312n -0.15714 8862.45312n -0.00656 9402.29687n -0.00656
+ 9403.29687n 0.12857 9822.95312n 0.12857 9823.95312n -0.16873 11563.79687n -0.16873
+ 11564.79687n 0.24286 11984.45312n 0.24286 11985.45312n -0.06062 12525.29687n -0.06062
+ 12526.29687n -0.10000 12945.95312n -0.10000 12946.95312n -0.12857 13907.45312n -0.12857
+ 13908.45312n 0.12857 15648.29687n 0.12857 15649.29687n -0.10000 16068.95312n -0.10000
+ 16069.95312n -0.03436 16609.79687n -0.03436 16610.79687n -0.15714 17030.45312n -0.15714
+ 17031.45312n -0.27683 17571.29687n -0.27683 17572.29687n 0.12857 17991.95312n 0.12857
+ 17992.95312n 0.04749 19732.79687n 0.04749 19733.79687n -0.10000 20153.45312n -0.10000
+ 20154.45312n 0.06062 20694.29687n 0.06062 20695.29687n 0.10000 21114.95312n 0.10000
+ 21115.95312n -0.12857 22076.45313n -0.12857 22077.45313n -0.06139 23817.29688n -0.06139
+ 23818.29688n -0.15714 24237.95313n -0.15714 24238.95313n 0.10154 24778.79688n 0.10154
+ 24779.79688n 0.12857 25199.45313n 0.12857 25200.45313n 0.00000
+ )

* the comparator is not strobed
Vstrobe  strobe 0 0
