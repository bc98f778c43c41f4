.subckt div2 ckp ckn ip in qp qn trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0 ibias en vdd vss

* bias, with the I/Q trim in the regeneration bias and the tracking-tail current of each latch
xbias ibias en trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0
+ trim_iq_b5 trim_iq_b4 trim_iq_b3 trim_iq_b2 trim_iq_b1 trim_iq_b0
+ vbias pbias vregen_m vregen_s itrack_m itrack_s vdd vss div2_bias

* trim complements
xinv_iq5 trim_iq5 trim_iq_b5 vdd vss div2_inv
xinv_iq4 trim_iq4 trim_iq_b4 vdd vss div2_inv
xinv_iq3 trim_iq3 trim_iq_b3 vdd vss div2_inv
xinv_iq2 trim_iq2 trim_iq_b2 vdd vss div2_inv
xinv_iq1 trim_iq1 trim_iq_b1 vdd vss div2_inv
xinv_iq0 trim_iq0 trim_iq_b0 vdd vss div2_inv

* The master tracks while ckp is high and drives I, the slave drives Q. The load legs take the
* top four bits of trim_iq, the master's inverted, because a stronger master load raises the error.
xmaster qn qp ip in ckp ckn vbias vregen_m pbias
+ trim_iq_b5 trim_iq_b4 trim_iq_b3 trim_iq_b2
+ trim_iq5 trim_iq4 trim_iq3 trim_iq2 itrack_m vdd vss div2_latch
xslave ip in qp qn ckn ckp vbias vregen_s pbias
+ trim_iq5 trim_iq4 trim_iq3 trim_iq2
+ trim_iq_b5 trim_iq_b4 trim_iq_b3 trim_iq_b2 itrack_s vdd vss div2_latch

.ends div2
