ctrl through d_cosim: en and the sequencer state after the reset's release
vref aref 0 pulse(0 1.2 0 10p 10p 2.07333n 4.16667n)
vclk aclk 0 pulse(0 1.2 0.2n 10p 10p 8.32333n 16.66667n)
vrst arst 0 pwl(0 0 50n 0 50.01n 1.2)
vone aone 0 1.2
abridge [aclk arst aref 0 aone] [clk rst_n ref_clk z one] bridge
.model bridge adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
adut [clk rst_n ref_clk z z z z z z z z one z z z z z z z z z] [en vco_en pfd_en preset fb_rstb b4 b3 b2 b1 b0 g1 g0 swap sel1 sel0 locked fail i5 i4 i3 i2 i1 i0 di3 di2 di1 di0 dq3 dq2 dq1 dq0 o6 o5 o4 o3 o2 o1 o0 r7 r6 r5 r4 s3 s2 s1 s0] dut
.model dut d_cosim simulation="./ctrl_cosim.so"
.control
tran 1n 1.3u
eprvcd rst_n en vco_en preset s3 s2 s1 s0 > ctrl_cosim.vcd
.endc
.end
