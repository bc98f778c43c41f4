* pre-layout wire loads of div2, which the loop's benches add while they simulate its schematic
xw_ip ip vss cparasitic C=2f
xw_in in vss cparasitic C=2f
xw_qp qp vss cparasitic C=2f
xw_qn qn vss cparasitic C=2f
xw_ckp ckp vss cparasitic C=3f
xw_ckn ckn vss cparasitic C=3f
xw_vbias vbias vss cparasitic C=1f
xw_pbias pbias vss cparasitic C=2f
