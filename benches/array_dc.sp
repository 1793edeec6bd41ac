Array DC headroom and currents

* bias targets track the corner through the supply: M1 drain and nref
.param vds1 = {0.22 + 0.4*(vdd-1.71)}
.param vnref = {vds1 + 0.21 + 0.5*(vdd-1.71)}
.param lsb = {4m/1023}

* supplies and the worst-case output and bus levels
Vdda vdda 0 {vdd}
Vhi hi 0 {vdd}
Vop outp 0 {vdd-0.25}
Von outn 0 {vdd-0.25}
* buses at a typical comparator load level, or at the 0.95 V floor when busfloor = 1
Vfloor busfloor 0 0
Bbus bus 0 V = ({vdd-0.6}) - v(busfloor)*({vdd-1.55})
Vbu bus_u bus 0
Vbr bus_r bus 0

* bias lines: ideal servos on a replica M1/M2 stand in for the bias generator
XB1 reps vgate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2 repd vcas reps 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8
Iref vdda repd {64*lsb}
Bgate vgate 0 V = 0.9 + 20*(v(repd) - 0.8)
Bcas vcas 0 V = 1.2 + 20*({vds1} - v(reps))
Bsplit vsplit 0 V = 1.3 + 20*({vnref} - v(nref))
.nodeset v(vgate)=0.92 v(vcas)=1.2 v(vsplit)=1.4 v(repd)=0.8 v(reps)=0.3 v(nref)=0.5

* switch gates: unit 0, the splitter and the calibration DAC are set per state below
Egu0p gu0p 0 hi 0 0
Egu0n gu0n 0 hi 0 0
Egu0c gu0c 0 hi 0 0
Eglp glp 0 hi 0 0
Egln gln 0 hi 0 0
Egdp gdp 0 hi 0 0
Egdn gdn 0 hi 0 0
Eglc glc 0 hi 0 0
Egcal gcal 0 hi 0 0
Egcalb gcalb 0 hi 0 0
Egcp0 gcp0 0 hi 0 0
Egcp1 gcp1 0 hi 0 0
Egcp2 gcp2 0 hi 0 0
Egcp3 gcp3 0 hi 0 0
Egcp4 gcp4 0 hi 0 0
Egcp5 gcp5 0 hi 0 0
Egcp6 gcp6 0 hi 0 0
Egcn0 gcn0 0 hi 0 0
Egcn1 gcn1 0 hi 0 0
Egcn2 gcn2 0 hi 0 0
Egcn3 gcn3 0 hi 0 0
Egcn4 gcn4 0 hi 0 0
Egcn5 gcn5 0 hi 0 0
Egcn6 gcn6 0 hi 0 0

Xarr outp outn bus_u nref gu0p hi hi hi hi hi hi hi 0 0 0 0 0 0 0 gu0n 0 0 0 0 0 0 0 hi hi hi hi hi hi hi gu0c 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vgate vcas 0 ebecal_array
Xlsb outp outn bus_r nref vsplit glp glp glp glp glp glp gln gln gln gln gln gln gdp gdn glc vdda 0 ebecal_lsbs
Xcal outp outn bus_u bus_r gcp0 gcp1 gcp2 gcp3 gcp4 gcp5 gcp6 gcn0 gcn1 gcn2 gcn3 gcn4 gcn5 gcn6 gcal gcalb vgate vcas vdda 0 ebecal_caldac

.control
let lsb_v = 4m/1023
* calibration: unit 0 on bus_u, splitter legs on bus_r, calibration DAC on the outputs at code 64
alter @Egu0c[gain] = 1
alter @Eglc[gain] = 1
alter @Egcalb[gain] = 1
alter @Egcp0[gain] = 0
alter @Egcn0[gain] = 1
alter @Egcp1[gain] = 0
alter @Egcn1[gain] = 1
alter @Egcp2[gain] = 0
alter @Egcn2[gain] = 1
alter @Egcp3[gain] = 0
alter @Egcn3[gain] = 1
alter @Egcp4[gain] = 0
alter @Egcn4[gain] = 1
alter @Egcp5[gain] = 0
alter @Egcn5[gain] = 1
alter @Egcp6[gain] = 1
alter @Egcn6[gain] = 0
op
let unit_bus_ua = -i(Vbu)*1e6
let ref_share_ua = -i(Vbr)*1e6
let ref_to_unit = ref_share_ua/unit_bus_ua
let vgate_v = v(vgate)
let vcas_v = v(vcas)
let vsplit_v = v(vsplit)
let nref_v = v(nref)
let unit_src_cal_v = v(xarr.xu0.casc)
let ref_m1_vds_v = @m.xarr.xr1_0.msky130_fd_pr__nfet_01v8[vds]
let unit_m1_vds_cal_v = @m.xarr.xu0.xm1.msky130_fd_pr__nfet_01v8[vds]
let margin_cal_v = (@m.xarr.xu0.xm1.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xu0.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let next = (@m.xarr.xu0.xm2.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xu0.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cal_v = (margin_cal_v + next - abs(margin_cal_v - next))/2
let next = (@m.xarr.xr1_0.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xr1_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cal_v = (margin_cal_v + next - abs(margin_cal_v - next))/2
let next = (@m.xarr.xr2_0.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xr2_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cal_v = (margin_cal_v + next - abs(margin_cal_v - next))/2
let next = (@m.xlsb.xl0_0.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xl0_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cal_v = (margin_cal_v + next - abs(margin_cal_v - next))/2
let next = (@m.xlsb.xl5_0.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xl5_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cal_v = (margin_cal_v + next - abs(margin_cal_v - next))/2
let next = (@m.xlsb.xld.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xld.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cal_v = (margin_cal_v + next - abs(margin_cal_v - next))/2
let next = (@m.xlsb.xs0.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xs0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cal_v = (margin_cal_v + next - abs(margin_cal_v - next))/2
let margin_unit_m1_v = (@m.xarr.xu0.xm1.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xu0.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_ref_m2_v = (@m.xarr.xr2_0.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xr2_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_leg_v = (@m.xlsb.xl0_0.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xl0_0.msky130_fd_pr__nfet_01v8[vdsat])
let next = (@m.xlsb.xl5_0.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xl5_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_leg_v = (margin_leg_v + next - abs(margin_leg_v - next))/2
let next = (@m.xlsb.xld.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xld.msky130_fd_pr__nfet_01v8[vdsat])
let margin_leg_v = (margin_leg_v + next - abs(margin_leg_v - next))/2
print unit_bus_ua ref_share_ua ref_to_unit vgate_v vcas_v vsplit_v nref_v unit_src_cal_v ref_m1_vds_v unit_m1_vds_cal_v margin_cal_v margin_unit_m1_v margin_ref_m2_v margin_leg_v
* bus floor: both buses at 0.95 V
alter Vfloor = 1
op
let unit_bus_floor_ua = -i(Vbu)*1e6
let ref_share_floor_ua = -i(Vbr)*1e6
let ref_to_unit_floor = ref_share_floor_ua/unit_bus_floor_ua
let margin_floor_v = (@m.xarr.xu0.xm1.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xu0.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let next = (@m.xarr.xu0.xm2.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xu0.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_floor_v = (margin_floor_v + next - abs(margin_floor_v - next))/2
let next = (@m.xarr.xr1_0.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xr1_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_floor_v = (margin_floor_v + next - abs(margin_floor_v - next))/2
let next = (@m.xarr.xr2_0.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xr2_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_floor_v = (margin_floor_v + next - abs(margin_floor_v - next))/2
let next = (@m.xlsb.xl0_0.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xl0_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_floor_v = (margin_floor_v + next - abs(margin_floor_v - next))/2
let next = (@m.xlsb.xl5_0.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xl5_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_floor_v = (margin_floor_v + next - abs(margin_floor_v - next))/2
let next = (@m.xlsb.xld.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xld.msky130_fd_pr__nfet_01v8[vdsat])
let margin_floor_v = (margin_floor_v + next - abs(margin_floor_v - next))/2
let next = (@m.xlsb.xs0.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xs0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_floor_v = (margin_floor_v + next - abs(margin_floor_v - next))/2
print ref_to_unit_floor margin_floor_v
alter Vfloor = 0
* normal: unit 0 and the splitter legs on outp, dump on outn
alter @Egu0c[gain] = 0
alter @Egu0p[gain] = 1
alter @Eglc[gain] = 0
alter @Eglp[gain] = 1
alter @Egdn[gain] = 1
op
let unit_out_ua = @m.xarr.xu0.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
let unit_bus_to_out_ppm = (op1.unit_bus_ua/unit_out_ua - 1)*1e6
let unit_src_out_v = v(xarr.xu0.casc)
let leg_src_out_v = v(xlsb.d5)
let legsum = @m.xlsb.xld.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl0_0.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl1_0.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl1_1.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl2_0.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl2_1.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl2_2.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl2_3.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl3_0.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl3_1.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl3_2.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl3_3.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl3_4.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl3_5.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl3_6.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl3_7.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_0.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_1.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_2.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_3.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_4.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_5.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_6.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_7.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_8.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_9.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_10.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_11.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_12.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_13.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_14.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl4_15.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_0.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_1.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_2.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_3.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_4.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_5.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_6.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_7.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_8.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_9.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_10.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_11.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_12.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_13.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_14.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_15.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_16.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_17.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_18.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_19.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_20.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_21.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_22.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_23.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_24.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_25.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_26.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_27.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_28.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_29.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_30.msky130_fd_pr__nfet_01v8[id]
let legsum = legsum + @m.xlsb.xl5_31.msky130_fd_pr__nfet_01v8[id]
let ref_share_out_ua = legsum*1e6
let legs_out_to_cal_ppm = (ref_share_out_ua/op1.ref_share_ua - 1)*1e6
let margin_out_v = (@m.xarr.xu0.xm1.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xu0.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let next = (@m.xarr.xu0.xm2.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xu0.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xarr.xu0.xsp.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xu0.xsp.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xarr.xu1.xm2.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xu1.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xarr.xr1_0.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xr1_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xarr.xr2_0.msky130_fd_pr__nfet_01v8[vds]-@m.xarr.xr2_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xlsb.xl0_0.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xl0_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xlsb.xl5_0.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xl5_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xlsb.xld.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xld.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xlsb.xs0.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xs0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xlsb.xss.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xss.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xlsb.xp0.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xp0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xlsb.xp5.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xp5.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xlsb.xnd.msky130_fd_pr__nfet_01v8[vds]-@m.xlsb.xnd.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xcal.xm1.msky130_fd_pr__nfet_01v8[vds]-@m.xcal.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xcal.xl6_0.msky130_fd_pr__nfet_01v8[vds]-@m.xcal.xl6_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xcal.xl0_0.msky130_fd_pr__nfet_01v8[vds]-@m.xcal.xl0_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xcal.xop.msky130_fd_pr__nfet_01v8[vds]-@m.xcal.xop.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let next = (@m.xcal.xon.msky130_fd_pr__nfet_01v8[vds]-@m.xcal.xon.msky130_fd_pr__nfet_01v8[vdsat])
let margin_out_v = (margin_out_v + next - abs(margin_out_v - next))/2
let margin_caldac_v = (@m.xcal.xm1.msky130_fd_pr__nfet_01v8[vds]-@m.xcal.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let next = (@m.xcal.xl6_0.msky130_fd_pr__nfet_01v8[vds]-@m.xcal.xl6_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_caldac_v = (margin_caldac_v + next - abs(margin_caldac_v - next))/2
let next = (@m.xcal.xl5_0.msky130_fd_pr__nfet_01v8[vds]-@m.xcal.xl5_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_caldac_v = (margin_caldac_v + next - abs(margin_caldac_v - next))/2
let next = (@m.xcal.xl0_0.msky130_fd_pr__nfet_01v8[vds]-@m.xcal.xl0_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_caldac_v = (margin_caldac_v + next - abs(margin_caldac_v - next))/2
print unit_out_ua unit_bus_to_out_ppm unit_src_out_v leg_src_out_v ref_share_out_ua legs_out_to_cal_ppm margin_out_v margin_caldac_v
* calibration DAC on the buses: P to bus_u, N to bus_r
alter @Eglp[gain] = 0
alter @Egdn[gain] = 0
alter @Egln[gain] = 1
alter @Egcalb[gain] = 0
alter @Egcal[gain] = 1
alter @Egcp0[gain] = 0
alter @Egcn0[gain] = 1
alter @Egcp1[gain] = 0
alter @Egcn1[gain] = 1
alter @Egcp2[gain] = 0
alter @Egcn2[gain] = 1
alter @Egcp3[gain] = 0
alter @Egcn3[gain] = 1
alter @Egcp4[gain] = 0
alter @Egcn4[gain] = 1
alter @Egcp5[gain] = 0
alter @Egcn5[gain] = 1
alter @Egcp6[gain] = 0
alter @Egcn6[gain] = 1
op
let pn0 = (i(Vbr) - i(Vbu))
alter @Egcp0[gain] = 1
alter @Egcn0[gain] = 0
alter @Egcp1[gain] = 1
alter @Egcn1[gain] = 0
alter @Egcp2[gain] = 1
alter @Egcn2[gain] = 0
alter @Egcp3[gain] = 1
alter @Egcn3[gain] = 0
alter @Egcp4[gain] = 1
alter @Egcn4[gain] = 0
alter @Egcp5[gain] = 1
alter @Egcn5[gain] = 0
alter @Egcp6[gain] = 0
alter @Egcn6[gain] = 1
op
let pn63 = (i(Vbr) - i(Vbu))
alter @Egcp0[gain] = 0
alter @Egcn0[gain] = 1
alter @Egcp1[gain] = 0
alter @Egcn1[gain] = 1
alter @Egcp2[gain] = 0
alter @Egcn2[gain] = 1
alter @Egcp3[gain] = 0
alter @Egcn3[gain] = 1
alter @Egcp4[gain] = 0
alter @Egcn4[gain] = 1
alter @Egcp5[gain] = 0
alter @Egcn5[gain] = 1
alter @Egcp6[gain] = 1
alter @Egcn6[gain] = 0
op
let pn64 = (i(Vbr) - i(Vbu))
alter @Egcp0[gain] = 1
alter @Egcn0[gain] = 0
alter @Egcp1[gain] = 1
alter @Egcn1[gain] = 0
alter @Egcp2[gain] = 1
alter @Egcn2[gain] = 0
alter @Egcp3[gain] = 1
alter @Egcn3[gain] = 0
alter @Egcp4[gain] = 1
alter @Egcn4[gain] = 0
alter @Egcp5[gain] = 1
alter @Egcn5[gain] = 0
alter @Egcp6[gain] = 1
alter @Egcn6[gain] = 0
op
let pn127 = (i(Vbr) - i(Vbu))
let caldac_step_ua = (op7.pn127 - op4.pn0)/254*1e6
let caldac_k0_ua = op4.pn0*1e6
let caldac_k127_ua = op7.pn127*1e6
let caldac_dnl_mid = (op6.pn64 - op5.pn63)/(2*caldac_step_ua*1e-6) - 1
let caldac_step_lsb = caldac_step_ua/(const.lsb_v*1e6)
let margin_caldac_bus_v = (@m.xcal.xm1.msky130_fd_pr__nfet_01v8[vds]-@m.xcal.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let next = (@m.xcal.xl6_0.msky130_fd_pr__nfet_01v8[vds]-@m.xcal.xl6_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_caldac_bus_v = (margin_caldac_bus_v + next - abs(margin_caldac_bus_v - next))/2
let next = (@m.xcal.xl0_0.msky130_fd_pr__nfet_01v8[vds]-@m.xcal.xl0_0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_caldac_bus_v = (margin_caldac_bus_v + next - abs(margin_caldac_bus_v - next))/2
print caldac_step_ua caldac_k0_ua caldac_k127_ua caldac_dnl_mid caldac_step_lsb margin_caldac_bus_v
.endc
.end
