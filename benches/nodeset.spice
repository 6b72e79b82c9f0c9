* Written by scripts/nodeset.py (make nodeset) from the operating point of the dc bench at tt.
* These are starting values for the solver only.
.nodeset v(clk)=5.22558e-08
.nodeset v(clk_drive)=0
.nodeset v(code)=16
.nodeset v(ibias)=1.69513
.nodeset v(inn)=1.1925
.nodeset v(inp)=1.1975
.nodeset v(out)=0.400479
.nodeset v(rail)=1.1975
.nodeset v(rail_source)=1.2
.nodeset v(rail_stim)=1.2
.nodeset v(rst_drive)=0
.nodeset v(rst_n)=2.737e-09
.nodeset v(shunt_lo)=1.1925
.nodeset v(tm0)=1.22421e-09
.nodeset v(tm0_drive)=0
.nodeset v(tm1)=1.22421e-09
.nodeset v(tm1_drive)=0
.nodeset v(trim0)=3.26354e-09
.nodeset v(trim0_drive)=0
.nodeset v(trim1)=3.26354e-09
.nodeset v(trim1_drive)=0
.nodeset v(trim2)=3.26354e-09
.nodeset v(trim2_drive)=0
.nodeset v(trim3)=3.26354e-09
.nodeset v(trim3_drive)=0
.nodeset v(trim4)=1.2
.nodeset v(trim4_drive)=1.2
.nodeset v(vdd)=3.29982
.nodeset v(vdd_source)=3.3
.nodeset v(vdd_stim)=3.3
.nodeset v(vddd)=1.2
.nodeset v(vddd_source)=1.2
.nodeset v(vddd_stim)=1.2
.nodeset v(vref)=0.300301
.nodeset v(vref_source)=0.3
.nodeset v(xdut.inj_en)=9.30981e-08
.nodeset v(xdut.por_n)=1.2
.nodeset v(xdut.sel_inject)=9.30981e-08
.nodeset v(xdut.sel_sense)=1.2
.nodeset v(xdut.sel_short)=9.09691e-08
.nodeset v(xdut.xana.dac0)=4.41117e-12
.nodeset v(xdut.xana.dac0b)=3.29982
.nodeset v(xdut.xana.dac1)=4.41117e-12
.nodeset v(xdut.xana.dac1b)=3.29982
.nodeset v(xdut.xana.dac2)=4.41117e-12
.nodeset v(xdut.xana.dac2b)=3.29982
.nodeset v(xdut.xana.dac3)=4.41117e-12
.nodeset v(xdut.xana.dac3b)=3.29982
.nodeset v(xdut.xana.dac4)=3.29982
.nodeset v(xdut.xana.dac4b)=4.41117e-12
.nodeset v(xdut.xana.force)=7.67445e-10
.nodeset v(xdut.xana.inj_on)=4.41117e-12
.nodeset v(xdut.xana.inj_onb)=3.29982
.nodeset v(xdut.xana.inject)=4.41117e-12
.nodeset v(xdut.xana.injectb)=3.29982
.nodeset v(xdut.xana.irefn_buf)=0.882972
.nodeset v(xdut.xana.irefn_dac)=0.566959
.nodeset v(xdut.xana.irefn_ota)=0.986107
.nodeset v(xdut.xana.irefn_ped)=1.04646
.nodeset v(xdut.xana.irefp_buf)=2.41887
.nodeset v(xdut.xana.irefp_dac)=2.39808
.nodeset v(xdut.xana.irefp_ota)=2.53825
.nodeset v(xdut.xana.irefp_ped)=2.07116
.nodeset v(xdut.xana.mid)=0.325398
.nodeset v(xdut.xana.refsw)=1.1925
.nodeset v(xdut.xana.sense)=3.29982
.nodeset v(xdut.xana.senseb)=4.41117e-12
.nodeset v(xdut.xana.short)=4.41117e-12
.nodeset v(xdut.xana.shortb)=3.29982
.nodeset v(xdut.xana.t)=1.1975
.nodeset v(xdut.xana.xbias.nd1)=0.800509
.nodeset v(xdut.xana.xbias.nd2)=0.79588
.nodeset v(xdut.xana.xbias.nd3)=0.799376
.nodeset v(xdut.xana.xbias.nd4)=0.799175
.nodeset v(xdut.xana.xbias.nd5)=0.790275
.nodeset v(xdut.xana.xbias.nref)=0.791605
.nodeset v(xdut.xana.xbias.nt)=2.24247
.nodeset v(xdut.xana.xbias.pcas)=1.59095
.nodeset v(xdut.xana.xbias.pd1)=2.38556
.nodeset v(xdut.xana.xbias.pd2)=2.38563
.nodeset v(xdut.xana.xbias.pd3)=2.38543
.nodeset v(xdut.xana.xbias.pd4)=2.38504
.nodeset v(xdut.xana.xbias.pref)=2.38643
.nodeset v(xdut.xana.xbuf.casm)=1.18813
.nodeset v(xdut.xana.xbuf.div1)=0.387957
.nodeset v(xdut.xana.xbuf.div2)=0.375434
.nodeset v(xdut.xana.xbuf.div3)=0.362912
.nodeset v(xdut.xana.xbuf.div4)=0.35039
.nodeset v(xdut.xana.xbuf.div5)=0.337867
.nodeset v(xdut.xana.xbuf.div6)=0.312823
.nodeset v(xdut.xana.xbuf.fb)=0.325345
.nodeset v(xdut.xana.xbuf.foldm)=0.416191
.nodeset v(xdut.xana.xbuf.foldp)=0.411618
.nodeset v(xdut.xana.xbuf.loadm)=2.97379
.nodeset v(xdut.xana.xbuf.loadp)=2.97214
.nodeset v(xdut.xana.xbuf.mirror)=2.41955
.nodeset v(xdut.xana.xbuf.rz1)=0.739425
.nodeset v(xdut.xana.xbuf.srcc)=2.97336
.nodeset v(xdut.xana.xbuf.stage1)=0.739425
.nodeset v(xdut.xana.xbuf.tail)=1.08434
.nodeset v(xdut.xana.xbuf.tailc)=2.97277
.nodeset v(xdut.xana.xbuf.vbnc)=1.22681
.nodeset v(xdut.xana.xbuf.vbnc2)=2.1618
.nodeset v(xdut.xana.xbuf.vbpc)=2.04049
.nodeset v(xdut.xana.xbuf.xcc.1)=0.739425
.nodeset v(xdut.xana.xbuf.xrf1.dt)=0
.nodeset v(xdut.xana.xbuf.xrf2.dt)=0
.nodeset v(xdut.xana.xbuf.xrf3.dt)=0
.nodeset v(xdut.xana.xbuf.xrf4.dt)=0
.nodeset v(xdut.xana.xbuf.xrf5.dt)=0
.nodeset v(xdut.xana.xbuf.xrf6.dt)=0
.nodeset v(xdut.xana.xbuf.xrf7.dt)=0
.nodeset v(xdut.xana.xbuf.xrf8.dt)=0
.nodeset v(xdut.xana.xbuf.xrz1.dt)=0
.nodeset v(xdut.xana.xbuf.xrz2.dt)=0
.nodeset v(xdut.xana.xbuf.zc)=0.739425
.nodeset v(xdut.xana.xcore.a)=1.19249
.nodeset v(xdut.xana.xcore.g)=1.02358
.nodeset v(xdut.xana.xcore.nedg)=0.57174
.nodeset v(xdut.xana.xcore.nedref)=0.327999
.nodeset v(xdut.xana.xcore.net_0_108_95)=0
.nodeset v(xdut.xana.xcore.net_0_119_95)=0
.nodeset v(xdut.xana.xcore.net_0_141_95)=0
.nodeset v(xdut.xana.xcore.net_0_152_95)=0
.nodeset v(xdut.xana.xcore.net_0_165_95)=0
.nodeset v(xdut.xana.xcore.net_0_95_95)=0
.nodeset v(xdut.xana.xcore.net_11_2_130_95)=0
.nodeset v(xdut.xana.xcore.net_12_8_103_45)=0.322888
.nodeset v(xdut.xana.xcore.net_12_8_108_95)=0
.nodeset v(xdut.xana.xcore.net_12_8_119_95)=0
.nodeset v(xdut.xana.xcore.net_12_8_127_45)=1.1975
.nodeset v(xdut.xana.xcore.net_12_8_141_52)=1.1975
.nodeset v(xdut.xana.xcore.net_12_8_141_95)=0
.nodeset v(xdut.xana.xcore.net_12_8_152_95)=0
.nodeset v(xdut.xana.xcore.net_12_8_165_52)=0.30281
.nodeset v(xdut.xana.xcore.net_12_8_165_95)=0
.nodeset v(xdut.xana.xcore.net_12_8_95_95)=0
.nodeset v(xdut.xana.xcore.net_14_4_130_95)=0
.nodeset v(xdut.xana.xcore.net_16_108_95)=0
.nodeset v(xdut.xana.xcore.net_16_119_95)=0
.nodeset v(xdut.xana.xcore.net_16_141_95)=0
.nodeset v(xdut.xana.xcore.net_16_152_95)=0
.nodeset v(xdut.xana.xcore.net_16_165_95)=0
.nodeset v(xdut.xana.xcore.net_16_95_95)=0
.nodeset v(xdut.xana.xcore.net_17_6_130_95)=0
.nodeset v(xdut.xana.xcore.net_19_2_108_95)=0
.nodeset v(xdut.xana.xcore.net_19_2_119_95)=0
.nodeset v(xdut.xana.xcore.net_19_2_141_95)=0
.nodeset v(xdut.xana.xcore.net_19_2_152_95)=0
.nodeset v(xdut.xana.xcore.net_19_2_165_95)=0
.nodeset v(xdut.xana.xcore.net_19_2_95_95)=0
.nodeset v(xdut.xana.xcore.net_1_6_130_95)=0
.nodeset v(xdut.xana.xcore.net_32_6_51_1)=0
.nodeset v(xdut.xana.xcore.net_3_2_103_45)=0.312849
.nodeset v(xdut.xana.xcore.net_3_2_108_95)=0
.nodeset v(xdut.xana.xcore.net_3_2_119_52)=1.1975
.nodeset v(xdut.xana.xcore.net_3_2_119_95)=0
.nodeset v(xdut.xana.xcore.net_3_2_127_45)=1.1975
.nodeset v(xdut.xana.xcore.net_3_2_141_95)=0
.nodeset v(xdut.xana.xcore.net_3_2_149_45)=1.1975
.nodeset v(xdut.xana.xcore.net_3_2_152_95)=0
.nodeset v(xdut.xana.xcore.net_3_2_165_95)=0
.nodeset v(xdut.xana.xcore.net_3_2_173_45)=0.310339
.nodeset v(xdut.xana.xcore.net_3_2_95_52)=0.315359
.nodeset v(xdut.xana.xcore.net_3_2_95_95)=0
.nodeset v(xdut.xana.xcore.net_4_8_130_95)=0
.nodeset v(xdut.xana.xcore.net_4_8_138_45)=1.19499
.nodeset v(xdut.xana.xcore.net_6_4_103_45)=0.317868
.nodeset v(xdut.xana.xcore.net_6_4_108_95)=0
.nodeset v(xdut.xana.xcore.net_6_4_119_95)=0
.nodeset v(xdut.xana.xcore.net_6_4_127_45)=1.1975
.nodeset v(xdut.xana.xcore.net_6_4_141_52)=1.1975
.nodeset v(xdut.xana.xcore.net_6_4_141_95)=0
.nodeset v(xdut.xana.xcore.net_6_4_152_95)=0
.nodeset v(xdut.xana.xcore.net_6_4_165_52)=0.30783
.nodeset v(xdut.xana.xcore.net_6_4_165_95)=0
.nodeset v(xdut.xana.xcore.net_6_4_95_95)=0
.nodeset v(xdut.xana.xcore.net_79_2_51_1)=0
.nodeset v(xdut.xana.xcore.net_8_130_95)=0
.nodeset v(xdut.xana.xcore.net_8_138_45)=1.1925
.nodeset v(xdut.xana.xcore.net_9_6_108_95)=0
.nodeset v(xdut.xana.xcore.net_9_6_119_52)=1.1975
.nodeset v(xdut.xana.xcore.net_9_6_119_95)=0
.nodeset v(xdut.xana.xcore.net_9_6_141_95)=0
.nodeset v(xdut.xana.xcore.net_9_6_149_45)=1.1975
.nodeset v(xdut.xana.xcore.net_9_6_152_95)=0
.nodeset v(xdut.xana.xcore.net_9_6_165_95)=0
.nodeset v(xdut.xana.xcore.net_9_6_173_45)=0.30532
.nodeset v(xdut.xana.xcore.net_9_6_95_52)=0.320378
.nodeset v(xdut.xana.xcore.net_9_6_95_95)=0
.nodeset v(xdut.xana.xcore.pedblk)=2.05357
.nodeset v(xdut.xana.xcore.pedpg)=2.5065
.nodeset v(xdut.xana.xcore.pedref1)=2.93879
.nodeset v(xdut.xana.xcore.pedsrc1)=2.9383
.nodeset v(xdut.xana.xcore.refin)=1.1925
.nodeset v(xdut.xana.xcore.x100.dt)=0
.nodeset v(xdut.xana.xcore.x104.dt)=0
.nodeset v(xdut.xana.xcore.x105.1)=1.02358
.nodeset v(xdut.xana.xcore.x107.dt)=0
.nodeset v(xdut.xana.xcore.x11.dt)=0
.nodeset v(xdut.xana.xcore.x115.dt)=0
.nodeset v(xdut.xana.xcore.x116.dt)=0
.nodeset v(xdut.xana.xcore.x119.dt)=0
.nodeset v(xdut.xana.xcore.x120.dt)=0
.nodeset v(xdut.xana.xcore.x121.dt)=0
.nodeset v(xdut.xana.xcore.x123.dt)=0
.nodeset v(xdut.xana.xcore.x126.dt)=0
.nodeset v(xdut.xana.xcore.x132.dt)=0
.nodeset v(xdut.xana.xcore.x133.dt)=0
.nodeset v(xdut.xana.xcore.x135.dt)=0
.nodeset v(xdut.xana.xcore.x144.dt)=0
.nodeset v(xdut.xana.xcore.x147.dt)=0
.nodeset v(xdut.xana.xcore.x15.dt)=0
.nodeset v(xdut.xana.xcore.x150.dt)=0
.nodeset v(xdut.xana.xcore.x153.dt)=0
.nodeset v(xdut.xana.xcore.x154.dt)=0
.nodeset v(xdut.xana.xcore.x17.dt)=0
.nodeset v(xdut.xana.xcore.x21.dt)=0
.nodeset v(xdut.xana.xcore.x23.dt)=0
.nodeset v(xdut.xana.xcore.x25.dt)=0
.nodeset v(xdut.xana.xcore.x26.dt)=0
.nodeset v(xdut.xana.xcore.x27.dt)=0
.nodeset v(xdut.xana.xcore.x28.dt)=0
.nodeset v(xdut.xana.xcore.x29.dt)=0
.nodeset v(xdut.xana.xcore.x3.dt)=0
.nodeset v(xdut.xana.xcore.x32.dt)=0
.nodeset v(xdut.xana.xcore.x33.dt)=0
.nodeset v(xdut.xana.xcore.x36.dt)=0
.nodeset v(xdut.xana.xcore.x38.dt)=0
.nodeset v(xdut.xana.xcore.x43.dt)=0
.nodeset v(xdut.xana.xcore.x47.dt)=0
.nodeset v(xdut.xana.xcore.x50.dt)=0
.nodeset v(xdut.xana.xcore.x51.dt)=0
.nodeset v(xdut.xana.xcore.x6.dt)=0
.nodeset v(xdut.xana.xcore.x66.dt)=0
.nodeset v(xdut.xana.xcore.x67.dt)=0
.nodeset v(xdut.xana.xcore.x75.dt)=0
.nodeset v(xdut.xana.xcore.x76.dt)=0
.nodeset v(xdut.xana.xcore.x8.dt)=0
.nodeset v(xdut.xana.xcore.x84.dt)=0
.nodeset v(xdut.xana.xcore.x85.dt)=0
.nodeset v(xdut.xana.xcore.x88.dt)=0
.nodeset v(xdut.xana.xcore.x91.dt)=0
.nodeset v(xdut.xana.xcore.x92.dt)=0
.nodeset v(xdut.xana.xcore.x94.dt)=0
.nodeset v(xdut.xana.xcore.x99.dt)=0
.nodeset v(xdut.xana.xcore.xota_foldm)=0.485563
.nodeset v(xdut.xana.xcore.xota_foldp)=0.490082
.nodeset v(xdut.xana.xcore.xota_loadmmid)=2.73013
.nodeset v(xdut.xana.xcore.xota_loadpmid)=2.73139
.nodeset v(xdut.xana.xcore.xota_mirror)=2.10002
.nodeset v(xdut.xana.xcore.xota_nrefmid)=0.485277
.nodeset v(xdut.xana.xcore.xota_prefmid)=2.96854
.nodeset v(xdut.xana.xcore.xota_tail)=2.29026
.nodeset v(xdut.xana.xcore.xota_tailmid)=2.96818
.nodeset v(xdut.xana.xcore.xota_vn2)=1.34641
.nodeset v(xdut.xana.xcore.xota_vp2)=2.05651
.nodeset v(xdut.xana.xcore.xota_vpc)=1.67796
.nodeset v(xdut.xana.xdac.refdrain)=2.95204
.nodeset v(xdut.xana.xdac.refsteer)=2.39921
.nodeset v(xdut.xana.xdac.refx)=0.355837
.nodeset v(xdut.xana.xdac.vbpc)=2.03112
.nodeset v(xdut.xana.xdac.vcn)=1.03325
.nodeset v(xdut.xana.xdac.xu0_0.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu0_0.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu1_0.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu1_0.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu1_1.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu1_1.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu2_0.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu2_0.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu2_1.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu2_1.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu2_2.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu2_2.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu2_3.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu2_3.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu3_0.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu3_0.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu3_1.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu3_1.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu3_2.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu3_2.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu3_3.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu3_3.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu3_4.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu3_4.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu3_5.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu3_5.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu3_6.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu3_6.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu3_7.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu3_7.steer)=1.30358
.nodeset v(xdut.xana.xdac.xu4_0.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_0.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_1.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_1.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_10.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_10.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_11.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_11.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_12.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_12.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_13.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_13.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_14.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_14.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_15.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_15.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_2.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_2.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_3.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_3.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_4.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_4.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_5.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_5.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_6.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_6.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_7.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_7.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_8.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_8.steer)=1.30705
.nodeset v(xdut.xana.xdac.xu4_9.drain)=2.9518
.nodeset v(xdut.xana.xdac.xu4_9.steer)=1.30705
.nodeset v(xdut.xana.xls_inj_en.force0b)=3.29982
.nodeset v(xdut.xana.xls_inj_en.force1b)=3.29982
.nodeset v(xdut.xana.xls_inj_en.inb)=1.2
.nodeset v(xdut.xana.xls_inj_en.left)=3.29982
.nodeset v(xdut.xana.xls_inj_en.outbmid)=1.9194e-10
.nodeset v(xdut.xana.xls_inj_en.outbtop)=3.29982
.nodeset v(xdut.xana.xls_inj_en.outmid)=2.20558e-12
.nodeset v(xdut.xana.xls_inj_en.outtop)=0.473201
.nodeset v(xdut.xana.xls_inj_en.right)=1.4198e-10
.nodeset v(xdut.xana.xls_inject.force0b)=3.29982
.nodeset v(xdut.xana.xls_inject.force1b)=3.29982
.nodeset v(xdut.xana.xls_inject.inb)=1.2
.nodeset v(xdut.xana.xls_inject.left)=3.29982
.nodeset v(xdut.xana.xls_inject.outbmid)=1.9194e-10
.nodeset v(xdut.xana.xls_inject.outbtop)=3.29982
.nodeset v(xdut.xana.xls_inject.outmid)=2.20559e-12
.nodeset v(xdut.xana.xls_inject.outtop)=0.473201
.nodeset v(xdut.xana.xls_inject.right)=1.4198e-10
.nodeset v(xdut.xana.xls_sense.force0b)=3.29982
.nodeset v(xdut.xana.xls_sense.force1b)=3.29982
.nodeset v(xdut.xana.xls_sense.inb)=7.72863e-08
.nodeset v(xdut.xana.xls_sense.left)=1.4198e-10
.nodeset v(xdut.xana.xls_sense.outbmid)=2.20559e-12
.nodeset v(xdut.xana.xls_sense.outbtop)=0.473201
.nodeset v(xdut.xana.xls_sense.outmid)=1.9194e-10
.nodeset v(xdut.xana.xls_sense.outtop)=3.29982
.nodeset v(xdut.xana.xls_sense.right)=3.29982
.nodeset v(xdut.xana.xls_short.force0b)=3.29982
.nodeset v(xdut.xana.xls_short.force1b)=3.29982
.nodeset v(xdut.xana.xls_short.inb)=1.2
.nodeset v(xdut.xana.xls_short.left)=3.29982
.nodeset v(xdut.xana.xls_short.outbmid)=1.9194e-10
.nodeset v(xdut.xana.xls_short.outbtop)=3.29982
.nodeset v(xdut.xana.xls_short.outmid)=2.20559e-12
.nodeset v(xdut.xana.xls_short.outtop)=0.473201
.nodeset v(xdut.xana.xls_short.right)=1.4198e-10
.nodeset v(xdut.xana.xls_trim0.force0b)=3.29982
.nodeset v(xdut.xana.xls_trim0.force1b)=3.29982
.nodeset v(xdut.xana.xls_trim0.inb)=1.2
.nodeset v(xdut.xana.xls_trim0.left)=3.29982
.nodeset v(xdut.xana.xls_trim0.outbmid)=1.9194e-10
.nodeset v(xdut.xana.xls_trim0.outbtop)=3.29982
.nodeset v(xdut.xana.xls_trim0.outmid)=2.20559e-12
.nodeset v(xdut.xana.xls_trim0.outtop)=0.473201
.nodeset v(xdut.xana.xls_trim0.right)=1.4198e-10
.nodeset v(xdut.xana.xls_trim1.force0b)=3.29982
.nodeset v(xdut.xana.xls_trim1.force1b)=3.29982
.nodeset v(xdut.xana.xls_trim1.inb)=1.2
.nodeset v(xdut.xana.xls_trim1.left)=3.29982
.nodeset v(xdut.xana.xls_trim1.outbmid)=1.9194e-10
.nodeset v(xdut.xana.xls_trim1.outbtop)=3.29982
.nodeset v(xdut.xana.xls_trim1.outmid)=2.20559e-12
.nodeset v(xdut.xana.xls_trim1.outtop)=0.473201
.nodeset v(xdut.xana.xls_trim1.right)=1.4198e-10
.nodeset v(xdut.xana.xls_trim2.force0b)=3.29982
.nodeset v(xdut.xana.xls_trim2.force1b)=3.29982
.nodeset v(xdut.xana.xls_trim2.inb)=1.2
.nodeset v(xdut.xana.xls_trim2.left)=3.29982
.nodeset v(xdut.xana.xls_trim2.outbmid)=1.9194e-10
.nodeset v(xdut.xana.xls_trim2.outbtop)=3.29982
.nodeset v(xdut.xana.xls_trim2.outmid)=2.20559e-12
.nodeset v(xdut.xana.xls_trim2.outtop)=0.473201
.nodeset v(xdut.xana.xls_trim2.right)=1.4198e-10
.nodeset v(xdut.xana.xls_trim3.force0b)=3.29982
.nodeset v(xdut.xana.xls_trim3.force1b)=3.29982
.nodeset v(xdut.xana.xls_trim3.inb)=1.2
.nodeset v(xdut.xana.xls_trim3.left)=3.29982
.nodeset v(xdut.xana.xls_trim3.outbmid)=1.9194e-10
.nodeset v(xdut.xana.xls_trim3.outbtop)=3.29982
.nodeset v(xdut.xana.xls_trim3.outmid)=2.20559e-12
.nodeset v(xdut.xana.xls_trim3.outtop)=0.473201
.nodeset v(xdut.xana.xls_trim3.right)=1.4198e-10
.nodeset v(xdut.xana.xls_trim4.force0b)=3.29982
.nodeset v(xdut.xana.xls_trim4.force1b)=3.29982
.nodeset v(xdut.xana.xls_trim4.inb)=7.72861e-08
.nodeset v(xdut.xana.xls_trim4.left)=1.4198e-10
.nodeset v(xdut.xana.xls_trim4.outbmid)=2.20559e-12
.nodeset v(xdut.xana.xls_trim4.outbtop)=0.473201
.nodeset v(xdut.xana.xls_trim4.outmid)=1.9194e-10
.nodeset v(xdut.xana.xls_trim4.outtop)=3.29982
.nodeset v(xdut.xana.xls_trim4.right)=3.29982
.nodeset v(xdut.xana.xpok.delay)=5.80429e-07
.nodeset v(xdut.xana.xpok.first)=3.29982
.nodeset v(xdut.xana.xpok.hold)=7.79337e-10
.nodeset v(xdut.xana.xpok.invalid)=1.77477e-09
.nodeset v(xdut.xana.xpok.late)=3.29982
.nodeset v(xdut.xana.xpok.nand_mid)=8.87651e-10
.nodeset v(xdut.xana.xpok.ready)=3.29982
.nodeset v(xdut.xana.xpok.res1)=1.46201e-07
.nodeset v(xdut.xana.xpok.res2)=2.90943e-07
.nodeset v(xdut.xana.xpok.res3)=4.35686e-07
.nodeset v(xdut.xana.xpok.sense)=0.0122829
.nodeset v(xdut.xana.xpok.top)=1.45896e-09
.nodeset v(xdut.xana.xpok.valid)=3.29982
.nodeset v(xdut.xana.xpok.vdd_ok)=3.29602
.nodeset v(xdut.xana.xpok.xcap.1)=5.80429e-07
.nodeset v(xdut.xana.xpok.xres1.dt)=0
.nodeset v(xdut.xana.xpok.xres2.dt)=0
.nodeset v(xdut.xana.xpok.xres3.dt)=0
.nodeset v(xdut.xana.xpok.xres4.dt)=0
.nodeset v(xdut.xana.xrefsel.gate_inject)=5.31261e-10
.nodeset v(xdut.xana.xrefsel.gate_inject_b)=3.29982
.nodeset v(xdut.xana.xrefsel.gate_sense)=3.29982
.nodeset v(xdut.xana.xrefsel.gate_sense_b)=7.79336e-10
.nodeset v(xdut.xana.xrefsel.gate_short)=5.31261e-10
.nodeset v(xdut.xana.xrefsel.gate_short_b)=3.29982
.nodeset v(xdut.xana.xrefsel.inject_en)=3.98316e-10
.nodeset v(xdut.xana.xrefsel.inject_en_b)=3.29982
.nodeset v(xdut.xana.xrefsel.inject_mid1)=0.239574
.nodeset v(xdut.xana.xrefsel.inject_mid2)=0.16757
.nodeset v(xdut.xana.xrefsel.short_en)=2.65798e-10
.nodeset v(xdut.xana.xrefsel.short_en_b)=3.29982
.nodeset v(xdut.xana.xrefsel.short_mid)=0.252169
.nodeset v(xdut.xana.xrefsel.xleginject.nor_mid)=0.367216
.nodeset v(xdut.xana.xrefsel.xleginject.slow)=4.64837e-10
.nodeset v(xdut.xana.xrefsel.xleginject.slow_top)=1.7539e-08
.nodeset v(xdut.xana.xrefsel.xleginject.wait)=3.29982
.nodeset v(xdut.xana.xrefsel.xleginject.xslowc.1)=4.64837e-10
.nodeset v(xdut.xana.xrefsel.xleginject.xslowr.dt)=0
.nodeset v(xdut.xana.xrefsel.xlegsense.nor_mid)=3.29982
.nodeset v(xdut.xana.xrefsel.xlegsense.slow)=3.29982
.nodeset v(xdut.xana.xrefsel.xlegsense.slow_top)=3.29982
.nodeset v(xdut.xana.xrefsel.xlegsense.wait)=7.79345e-10
.nodeset v(xdut.xana.xrefsel.xlegsense.xslowc.1)=3.29982
.nodeset v(xdut.xana.xrefsel.xlegsense.xslowr.dt)=0
.nodeset v(xdut.xana.xrefsel.xlegshort.nor_mid)=0.367216
.nodeset v(xdut.xana.xrefsel.xlegshort.slow)=4.64837e-10
.nodeset v(xdut.xana.xrefsel.xlegshort.slow_top)=1.7539e-08
.nodeset v(xdut.xana.xrefsel.xlegshort.wait)=3.29982
.nodeset v(xdut.xana.xrefsel.xlegshort.xslowc.1)=4.64837e-10
.nodeset v(xdut.xana.xrefsel.xlegshort.xslowr.dt)=0
.nodeset v(xdut.xctrl.current0)=1.21741e-07
.nodeset v(xdut.xctrl.current1)=1.24273e-07
.nodeset v(xdut.xctrl.gap0)=1.29742e-07
.nodeset v(xdut.xctrl.gap1)=1.27871e-07
.nodeset v(xdut.xctrl.n11)=7.72658e-08
.nodeset v(xdut.xctrl.n13)=1.2
.nodeset v(xdut.xctrl.n15)=1.2
.nodeset v(xdut.xctrl.n17)=1.2
.nodeset v(xdut.xctrl.n18)=1.2
.nodeset v(xdut.xctrl.n19)=1.2
.nodeset v(xdut.xctrl.n21)=1.2
.nodeset v(xdut.xctrl.n24)=1.2
.nodeset v(xdut.xctrl.n25)=1.2
.nodeset v(xdut.xctrl.n28)=5.92395e-08
.nodeset v(xdut.xctrl.n29)=1.2
.nodeset v(xdut.xctrl.n30)=1.2
.nodeset v(xdut.xctrl.n31)=2.75365e-07
.nodeset v(xdut.xctrl.n32)=1.2
.nodeset v(xdut.xctrl.n33)=2.36977e-07
.nodeset v(xdut.xctrl.n34)=4.0023e-07
.nodeset v(xdut.xctrl.n36)=7.2342e-08
.nodeset v(xdut.xctrl.n37)=5.93406e-08
.nodeset v(xdut.xctrl.n38)=2.12101e-07
.nodeset v(xdut.xctrl.n39)=1.94076e-08
.nodeset v(xdut.xctrl.n40)=6.50973e-08
.nodeset v(xdut.xctrl.n41)=4.95814e-08
.nodeset v(xdut.xctrl.n42)=2.12101e-07
.nodeset v(xdut.xctrl.n43)=1.2
.nodeset v(xdut.xctrl.n44)=1.1948e-07
.nodeset v(xdut.xctrl.n45)=1.2
.nodeset v(xdut.xctrl.n46)=8.49548e-08
.nodeset v(xdut.xctrl.n47)=5.67041e-08
.nodeset v(xdut.xctrl.n48)=1.2
.nodeset v(xdut.xctrl.n49)=8.49548e-08
.nodeset v(xdut.xctrl.n50)=6.50972e-08
.nodeset v(xdut.xctrl.n51)=6.50973e-08
.nodeset v(xdut.xctrl.n52)=1.2
.nodeset v(xdut.xctrl.n53)=1.2
.nodeset v(xdut.xctrl.n54)=2.55335e-07
.nodeset v(xdut.xctrl.reset_n)=2.89273e-07
.nodeset v(xdut.xctrl.target0)=9.54538e-08
.nodeset v(xdut.xctrl.target1)=1.23379e-07
.nodeset v(xdut.xctrl.tm_meta0)=6.50971e-08
.nodeset v(xdut.xctrl.tm_meta1)=6.50971e-08
.nodeset v(xdut.xctrl.tm_sync0)=9.00822e-08
.nodeset v(xdut.xctrl.tm_sync1)=9.00822e-08
.nodeset v(xdut.xctrl.xu10.net2)=1.2
.nodeset v(xdut.xctrl.xu10.net3)=1.2
.nodeset v(xdut.xctrl.xu11.net1)=2.52409e-07
.nodeset v(xdut.xctrl.xu11.net2)=1.35821e-07
.nodeset v(xdut.xctrl.xu11.net3)=0.210064
.nodeset v(xdut.xctrl.xu12.net1)=2.65259e-08
.nodeset v(xdut.xctrl.xu12.net2)=2.65259e-08
.nodeset v(xdut.xctrl.xu12.net3)=1.2
.nodeset v(xdut.xctrl.xu13.net1)=1.47611e-07
.nodeset v(xdut.xctrl.xu14.net1)=1.01002
.nodeset v(xdut.xctrl.xu14.net14)=1.2
.nodeset v(xdut.xctrl.xu15.net1)=1.28417e-07
.nodeset v(xdut.xctrl.xu16.net1)=2.10044e-07
.nodeset v(xdut.xctrl.xu16.net2)=0.209899
.nodeset v(xdut.xctrl.xu17.net1)=9.92885e-09
.nodeset v(xdut.xctrl.xu17.net2)=1.2
.nodeset v(xdut.xctrl.xu18.net2)=1.2
.nodeset v(xdut.xctrl.xu18.net3)=1.2
.nodeset v(xdut.xctrl.xu19.net1)=1.15979e-07
.nodeset v(xdut.xctrl.xu19.net2)=0.209899
.nodeset v(xdut.xctrl.xu20.net1)=1.09589
.nodeset v(xdut.xctrl.xu20.net2)=1.09589
.nodeset v(xdut.xctrl.xu20.net3)=1.2
.nodeset v(xdut.xctrl.xu21.net1)=1.2
.nodeset v(xdut.xctrl.xu21.net2)=2.56991e-08
.nodeset v(xdut.xctrl.xu21.net3)=1.2
.nodeset v(xdut.xctrl.xu22.net1)=0.188114
.nodeset v(xdut.xctrl.xu22.net2)=0.213479
.nodeset v(xdut.xctrl.xu22.net3)=1.2
.nodeset v(xdut.xctrl.xu23.net1)=1.15979e-07
.nodeset v(xdut.xctrl.xu23.net2)=0.209899
.nodeset v(xdut.xctrl.xu24.net1)=2.65259e-08
.nodeset v(xdut.xctrl.xu25.net1)=5.615e-08
.nodeset v(xdut.xctrl.xu25.net14)=1.1628
.nodeset v(xdut.xctrl.xu26.net1)=1.2
.nodeset v(xdut.xctrl.xu27.net1)=9.48836e-08
.nodeset v(xdut.xctrl.xu27.net2)=1.2
.nodeset v(xdut.xctrl.xu28.net1)=0.18909
.nodeset v(xdut.xctrl.xu29.net1)=1.2
.nodeset v(xdut.xctrl.xu30.net1)=9.48836e-08
.nodeset v(xdut.xctrl.xu30.net2)=1.2
.nodeset v(xdut.xctrl.xu31.net1)=1.2
.nodeset v(xdut.xctrl.xu31.net2)=0.0482015
.nodeset v(xdut.xctrl.xu31.net3)=1.2
.nodeset v(xdut.xctrl.xu32.net1)=0.0488305
.nodeset v(xdut.xctrl.xu32.net3)=2.65259e-08
.nodeset v(xdut.xctrl.xu32.net4)=1.2
.nodeset v(xdut.xctrl.xu32.net5)=1.2
.nodeset v(xdut.xctrl.xu32.net6)=1.2
.nodeset v(xdut.xctrl.xu32.sb)=8.39946e-08
.nodeset v(xdut.xctrl.xu33.net1)=1.02917
.nodeset v(xdut.xctrl.xu33.net2)=1.2
.nodeset v(xdut.xctrl.xu34.net1)=2.52409e-07
.nodeset v(xdut.xctrl.xu34.net2)=1.35821e-07
.nodeset v(xdut.xctrl.xu34.net3)=0.210064
.nodeset v(xdut.xctrl.xu35.net1)=2.65263e-07
.nodeset v(xdut.xctrl.xu35.net2)=1.37596e-07
.nodeset v(xdut.xctrl.xu35.net3)=0.210141
.nodeset v(xdut.xctrl.xu36.clkneg)=1.2
.nodeset v(xdut.xctrl.xu36.clkpos)=6.51263e-08
.nodeset v(xdut.xctrl.xu36.db)=1.2
.nodeset v(xdut.xctrl.xu36.net1)=1.2
.nodeset v(xdut.xctrl.xu36.net10)=0.0457212
.nodeset v(xdut.xctrl.xu36.net11)=0.0457212
.nodeset v(xdut.xctrl.xu36.net12)=1.02775e-07
.nodeset v(xdut.xctrl.xu36.net2)=1.2
.nodeset v(xdut.xctrl.xu36.net3)=0.190018
.nodeset v(xdut.xctrl.xu36.net4)=6.13465e-08
.nodeset v(xdut.xctrl.xu36.net5)=1.8909e-07
.nodeset v(xdut.xctrl.xu36.net6)=1.2
.nodeset v(xdut.xctrl.xu36.net7)=1.2
.nodeset v(xdut.xctrl.xu36.net8)=0.0175811
.nodeset v(xdut.xctrl.xu36.net9)=0.0622901
.nodeset v(xdut.xctrl.xu37.clkneg)=1.2
.nodeset v(xdut.xctrl.xu37.clkpos)=6.51263e-08
.nodeset v(xdut.xctrl.xu37.db)=1.2
.nodeset v(xdut.xctrl.xu37.net1)=1.2
.nodeset v(xdut.xctrl.xu37.net10)=0.0457212
.nodeset v(xdut.xctrl.xu37.net11)=0.0457212
.nodeset v(xdut.xctrl.xu37.net12)=1.02775e-07
.nodeset v(xdut.xctrl.xu37.net2)=1.2
.nodeset v(xdut.xctrl.xu37.net3)=0.190018
.nodeset v(xdut.xctrl.xu37.net4)=6.13465e-08
.nodeset v(xdut.xctrl.xu37.net5)=1.8909e-07
.nodeset v(xdut.xctrl.xu37.net6)=1.2
.nodeset v(xdut.xctrl.xu37.net7)=1.2
.nodeset v(xdut.xctrl.xu37.net8)=0.0175811
.nodeset v(xdut.xctrl.xu37.net9)=0.0622901
.nodeset v(xdut.xctrl.xu38.clkneg)=1.2
.nodeset v(xdut.xctrl.xu38.clkpos)=6.51263e-08
.nodeset v(xdut.xctrl.xu38.db)=1.2
.nodeset v(xdut.xctrl.xu38.net1)=1.2
.nodeset v(xdut.xctrl.xu38.net10)=0.0457212
.nodeset v(xdut.xctrl.xu38.net11)=0.0457212
.nodeset v(xdut.xctrl.xu38.net12)=1.02775e-07
.nodeset v(xdut.xctrl.xu38.net2)=1.2
.nodeset v(xdut.xctrl.xu38.net3)=0.190018
.nodeset v(xdut.xctrl.xu38.net4)=6.13465e-08
.nodeset v(xdut.xctrl.xu38.net5)=1.8909e-07
.nodeset v(xdut.xctrl.xu38.net6)=1.2
.nodeset v(xdut.xctrl.xu38.net7)=1.2
.nodeset v(xdut.xctrl.xu38.net8)=0.0175811
.nodeset v(xdut.xctrl.xu38.net9)=0.0622901
.nodeset v(xdut.xctrl.xu39.clkneg)=1.2
.nodeset v(xdut.xctrl.xu39.clkpos)=6.51263e-08
.nodeset v(xdut.xctrl.xu39.db)=1.2
.nodeset v(xdut.xctrl.xu39.net1)=1.2
.nodeset v(xdut.xctrl.xu39.net10)=0.0457212
.nodeset v(xdut.xctrl.xu39.net11)=0.0457212
.nodeset v(xdut.xctrl.xu39.net12)=1.02775e-07
.nodeset v(xdut.xctrl.xu39.net2)=1.2
.nodeset v(xdut.xctrl.xu39.net3)=0.190018
.nodeset v(xdut.xctrl.xu39.net4)=6.13465e-08
.nodeset v(xdut.xctrl.xu39.net5)=1.8909e-07
.nodeset v(xdut.xctrl.xu39.net6)=1.2
.nodeset v(xdut.xctrl.xu39.net7)=1.2
.nodeset v(xdut.xctrl.xu39.net8)=0.0175811
.nodeset v(xdut.xctrl.xu39.net9)=0.0622901
.nodeset v(xdut.xctrl.xu40.clkneg)=1.2
.nodeset v(xdut.xctrl.xu40.clkpos)=6.51263e-08
.nodeset v(xdut.xctrl.xu40.db)=1.2
.nodeset v(xdut.xctrl.xu40.net1)=1.2
.nodeset v(xdut.xctrl.xu40.net10)=0.0457212
.nodeset v(xdut.xctrl.xu40.net11)=0.0457212
.nodeset v(xdut.xctrl.xu40.net12)=1.02775e-07
.nodeset v(xdut.xctrl.xu40.net2)=1.2
.nodeset v(xdut.xctrl.xu40.net3)=0.190018
.nodeset v(xdut.xctrl.xu40.net4)=6.13465e-08
.nodeset v(xdut.xctrl.xu40.net5)=1.8909e-07
.nodeset v(xdut.xctrl.xu40.net6)=1.2
.nodeset v(xdut.xctrl.xu40.net7)=1.2
.nodeset v(xdut.xctrl.xu40.net8)=0.0175811
.nodeset v(xdut.xctrl.xu40.net9)=0.0622901
.nodeset v(xdut.xctrl.xu41.clkneg)=1.2
.nodeset v(xdut.xctrl.xu41.clkpos)=6.51263e-08
.nodeset v(xdut.xctrl.xu41.db)=1.2
.nodeset v(xdut.xctrl.xu41.net1)=1.2
.nodeset v(xdut.xctrl.xu41.net10)=0.0457212
.nodeset v(xdut.xctrl.xu41.net11)=0.0457212
.nodeset v(xdut.xctrl.xu41.net12)=1.02775e-07
.nodeset v(xdut.xctrl.xu41.net2)=1.2
.nodeset v(xdut.xctrl.xu41.net3)=0.190018
.nodeset v(xdut.xctrl.xu41.net4)=6.13465e-08
.nodeset v(xdut.xctrl.xu41.net5)=1.8909e-07
.nodeset v(xdut.xctrl.xu41.net6)=1.2
.nodeset v(xdut.xctrl.xu41.net7)=1.2
.nodeset v(xdut.xctrl.xu41.net8)=0.0175811
.nodeset v(xdut.xctrl.xu41.net9)=0.0622901
.nodeset v(xdut.xctrl.xu42.clkneg)=1.2
.nodeset v(xdut.xctrl.xu42.clkpos)=6.51263e-08
.nodeset v(xdut.xctrl.xu42.db)=1.2
.nodeset v(xdut.xctrl.xu42.net1)=1.2
.nodeset v(xdut.xctrl.xu42.net10)=0.0457213
.nodeset v(xdut.xctrl.xu42.net11)=0.0457212
.nodeset v(xdut.xctrl.xu42.net12)=1.02775e-07
.nodeset v(xdut.xctrl.xu42.net2)=1.2
.nodeset v(xdut.xctrl.xu42.net3)=0.190018
.nodeset v(xdut.xctrl.xu42.net4)=6.13465e-08
.nodeset v(xdut.xctrl.xu42.net5)=1.8909e-07
.nodeset v(xdut.xctrl.xu42.net6)=1.2
.nodeset v(xdut.xctrl.xu42.net7)=1.2
.nodeset v(xdut.xctrl.xu42.net8)=0.0175811
.nodeset v(xdut.xctrl.xu42.net9)=0.0622901
.nodeset v(xdut.xctrl.xu43.clkneg)=1.2
.nodeset v(xdut.xctrl.xu43.clkpos)=6.51263e-08
.nodeset v(xdut.xctrl.xu43.db)=1.2
.nodeset v(xdut.xctrl.xu43.net1)=1.2
.nodeset v(xdut.xctrl.xu43.net10)=0.0457212
.nodeset v(xdut.xctrl.xu43.net11)=0.0457212
.nodeset v(xdut.xctrl.xu43.net12)=1.02775e-07
.nodeset v(xdut.xctrl.xu43.net2)=1.2
.nodeset v(xdut.xctrl.xu43.net3)=0.190018
.nodeset v(xdut.xctrl.xu43.net4)=6.13465e-08
.nodeset v(xdut.xctrl.xu43.net5)=1.8909e-07
.nodeset v(xdut.xctrl.xu43.net6)=1.2
.nodeset v(xdut.xctrl.xu43.net7)=1.2
.nodeset v(xdut.xctrl.xu43.net8)=0.0175811
.nodeset v(xdut.xctrl.xu43.net9)=0.0622901
.nodeset v(xdut.xctrl.xu44.clkneg)=1.2
.nodeset v(xdut.xctrl.xu44.clkpos)=6.51263e-08
.nodeset v(xdut.xctrl.xu44.db)=1.2
.nodeset v(xdut.xctrl.xu44.net1)=1.2
.nodeset v(xdut.xctrl.xu44.net10)=0.0457212
.nodeset v(xdut.xctrl.xu44.net11)=0.0457212
.nodeset v(xdut.xctrl.xu44.net12)=1.02775e-07
.nodeset v(xdut.xctrl.xu44.net2)=1.2
.nodeset v(xdut.xctrl.xu44.net3)=0.190018
.nodeset v(xdut.xctrl.xu44.net4)=6.13465e-08
.nodeset v(xdut.xctrl.xu44.net5)=1.8909e-07
.nodeset v(xdut.xctrl.xu44.net6)=1.2
.nodeset v(xdut.xctrl.xu44.net7)=1.2
.nodeset v(xdut.xctrl.xu44.net8)=0.0175811
.nodeset v(xdut.xctrl.xu44.net9)=0.0622901
.nodeset v(xdut.xctrl.xu45.clkneg)=1.2
.nodeset v(xdut.xctrl.xu45.clkpos)=6.51263e-08
.nodeset v(xdut.xctrl.xu45.db)=1.2
.nodeset v(xdut.xctrl.xu45.net1)=1.2
.nodeset v(xdut.xctrl.xu45.net10)=0.0457212
.nodeset v(xdut.xctrl.xu45.net11)=0.0457212
.nodeset v(xdut.xctrl.xu45.net12)=1.02775e-07
.nodeset v(xdut.xctrl.xu45.net2)=1.2
.nodeset v(xdut.xctrl.xu45.net3)=0.190018
.nodeset v(xdut.xctrl.xu45.net4)=6.13465e-08
.nodeset v(xdut.xctrl.xu45.net5)=1.8909e-07
.nodeset v(xdut.xctrl.xu45.net6)=1.2
.nodeset v(xdut.xctrl.xu45.net7)=1.2
.nodeset v(xdut.xctrl.xu45.net8)=0.0175811
.nodeset v(xdut.xctrl.xu45.net9)=0.0622901
.nodeset v(xdut.xctrl.xu46.clkneg)=1.2
.nodeset v(xdut.xctrl.xu46.clkpos)=6.51263e-08
.nodeset v(xdut.xctrl.xu46.db)=1.2
.nodeset v(xdut.xctrl.xu46.net1)=1.2
.nodeset v(xdut.xctrl.xu46.net10)=0.0457211
.nodeset v(xdut.xctrl.xu46.net11)=0.0457212
.nodeset v(xdut.xctrl.xu46.net12)=1.02775e-07
.nodeset v(xdut.xctrl.xu46.net2)=1.2
.nodeset v(xdut.xctrl.xu46.net3)=0.190018
.nodeset v(xdut.xctrl.xu46.net4)=6.13465e-08
.nodeset v(xdut.xctrl.xu46.net5)=1.8909e-07
.nodeset v(xdut.xctrl.xu46.net6)=1.2
.nodeset v(xdut.xctrl.xu46.net7)=1.2
.nodeset v(xdut.xctrl.xu46.net8)=0.0175811
.nodeset v(xdut.xctrl.xu46.net9)=0.0622901
.nodeset v(xdut.xctrl.xu47.clkneg)=1.2
.nodeset v(xdut.xctrl.xu47.clkpos)=6.51263e-08
.nodeset v(xdut.xctrl.xu47.db)=1.2
.nodeset v(xdut.xctrl.xu47.net1)=1.2
.nodeset v(xdut.xctrl.xu47.net10)=0.0457211
.nodeset v(xdut.xctrl.xu47.net11)=0.0457212
.nodeset v(xdut.xctrl.xu47.net12)=1.02775e-07
.nodeset v(xdut.xctrl.xu47.net2)=1.2
.nodeset v(xdut.xctrl.xu47.net3)=0.190018
.nodeset v(xdut.xctrl.xu47.net4)=6.13465e-08
.nodeset v(xdut.xctrl.xu47.net5)=1.8909e-07
.nodeset v(xdut.xctrl.xu47.net6)=1.2
.nodeset v(xdut.xctrl.xu47.net7)=1.2
.nodeset v(xdut.xctrl.xu47.net8)=0.0175811
.nodeset v(xdut.xctrl.xu47.net9)=0.0622901
.nodeset v(xdut.xctrl.xu48.clkneg)=1.2
.nodeset v(xdut.xctrl.xu48.clkpos)=6.51263e-08
.nodeset v(xdut.xctrl.xu48.db)=1.2
.nodeset v(xdut.xctrl.xu48.net1)=1.2
.nodeset v(xdut.xctrl.xu48.net10)=0.0457212
.nodeset v(xdut.xctrl.xu48.net11)=0.0457212
.nodeset v(xdut.xctrl.xu48.net12)=1.02775e-07
.nodeset v(xdut.xctrl.xu48.net2)=1.2
.nodeset v(xdut.xctrl.xu48.net3)=0.190018
.nodeset v(xdut.xctrl.xu48.net4)=6.13465e-08
.nodeset v(xdut.xctrl.xu48.net5)=1.8909e-07
.nodeset v(xdut.xctrl.xu48.net6)=1.2
.nodeset v(xdut.xctrl.xu48.net7)=1.2
.nodeset v(xdut.xctrl.xu48.net8)=0.0175811
.nodeset v(xdut.xctrl.xu48.net9)=0.0622901
.nodeset v(xdut.xctrl.xu49.clkneg)=1.2
.nodeset v(xdut.xctrl.xu49.clkpos)=6.51263e-08
.nodeset v(xdut.xctrl.xu49.db)=1.2
.nodeset v(xdut.xctrl.xu49.net1)=1.2
.nodeset v(xdut.xctrl.xu49.net10)=0.0457212
.nodeset v(xdut.xctrl.xu49.net11)=0.0457212
.nodeset v(xdut.xctrl.xu49.net12)=1.02775e-07
.nodeset v(xdut.xctrl.xu49.net2)=1.2
.nodeset v(xdut.xctrl.xu49.net3)=0.190018
.nodeset v(xdut.xctrl.xu49.net4)=6.13465e-08
.nodeset v(xdut.xctrl.xu49.net5)=1.8909e-07
.nodeset v(xdut.xctrl.xu49.net6)=1.2
.nodeset v(xdut.xctrl.xu49.net7)=1.2
.nodeset v(xdut.xctrl.xu49.net8)=0.0175811
.nodeset v(xdut.xctrl.xu49.net9)=0.0622901
.nodeset v(xdut.xctrl.xu6.net2)=2.56991e-08
.nodeset v(xdut.xctrl.xu6.net4)=1.2
.nodeset v(xdut.xctrl.xu7.net1)=1.02917
.nodeset v(xdut.xctrl.xu8.net1)=1.02917
.nodeset v(xdut.xctrl.xu8.net2)=1.2
.nodeset v(xdut.xctrl.xu9.net1)=1.02917
.nodeset v(xdut.xctrl.xu9.net2)=1.2
