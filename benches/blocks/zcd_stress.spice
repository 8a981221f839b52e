* zcd and damper gate-oxide checks

* Written by benches/measure/stress_pairs.py from the zcd and damper netlists;
* rerun it after a change to either cell. Kit cells are checked from their
* inputs to their output and rails.
.control
compose stress start=0 stop=164 step=1
let stress[0] = vecmax(abs(v(avdd)))
let stress[1] = vecmax(abs(v(cmp_en)))
let stress[2] = vecmax(abs(v(idle)))
let stress[3] = vecmax(abs(v(ls)))
let stress[4] = vecmax(abs(v(soft)))
let stress[5] = vecmax(abs(v(xdut.b0)))
let stress[6] = vecmax(abs(v(xdut.br)))
let stress[7] = vecmax(abs(v(xdut.cmp_en_b)))
let stress[8] = vecmax(abs(v(xdut.en_b)))
let stress[9] = vecmax(abs(v(xdut.enls_b)))
let stress[10] = vecmax(abs(v(xdut.enrdy)))
let stress[11] = vecmax(abs(v(xdut.enrdy_b)))
let stress[12] = vecmax(abs(v(xdut.ls_del)))
let stress[13] = vecmax(abs(v(xdut.o1v)))
let stress[14] = vecmax(abs(v(xdut.o1z)))
let stress[15] = vecmax(abs(v(xdut.o2v)))
let stress[16] = vecmax(abs(v(xdut.o2v_b)))
let stress[17] = vecmax(abs(v(xdut.o2z)))
let stress[18] = vecmax(abs(v(xdut.rcd)))
let stress[19] = vecmax(abs(v(xdut.rcv)))
let stress[20] = vecmax(abs(v(xdut.ready)))
let stress[21] = vecmax(abs(v(xdut.ready_b)))
let stress[22] = vecmax(abs(v(xdut.rg)))
let stress[23] = vecmax(abs(v(xdut.rgn)))
let stress[24] = vecmax(abs(v(xdut.soft_b)))
let stress[25] = vecmax(abs(v(xdut.vg)))
let stress[26] = vecmax(abs(v(zen)))
let stress[27] = vecmax(abs(v(avdd)-v(cmp_en)))
let stress[28] = vecmax(abs(v(avdd)-v(idle)))
let stress[29] = vecmax(abs(v(avdd)-v(ls)))
let stress[30] = vecmax(abs(v(avdd)-v(soft)))
let stress[31] = vecmax(abs(v(avdd)-v(xdut.en_b)))
let stress[32] = vecmax(abs(v(avdd)-v(xdut.enls_b)))
let stress[33] = vecmax(abs(v(avdd)-v(xdut.enrdy)))
let stress[34] = vecmax(abs(v(avdd)-v(xdut.enrdy_b)))
let stress[35] = vecmax(abs(v(avdd)-v(xdut.ls_del)))
let stress[36] = vecmax(abs(v(avdd)-v(xdut.o2v)))
let stress[37] = vecmax(abs(v(avdd)-v(xdut.o2v_b)))
let stress[38] = vecmax(abs(v(avdd)-v(xdut.o2z)))
let stress[39] = vecmax(abs(v(avdd)-v(xdut.rcd)))
let stress[40] = vecmax(abs(v(avdd)-v(xdut.rcv)))
let stress[41] = vecmax(abs(v(avdd)-v(xdut.ready)))
let stress[42] = vecmax(abs(v(avdd)-v(xdut.rg)))
let stress[43] = vecmax(abs(v(avdd)-v(xdut.rgn)))
let stress[44] = vecmax(abs(v(avdd)-v(xdut.soft_b)))
let stress[45] = vecmax(abs(v(avdd)-v(zen)))
let stress[46] = vecmax(abs(v(cmp_en)-v(ibias)))
let stress[47] = vecmax(abs(v(cmp_en)-v(xdut.cmp_en_b)))
let stress[48] = vecmax(abs(v(cmp_en)-v(xdut.pb)))
let stress[49] = vecmax(abs(v(fb)-v(idle)))
let stress[50] = vecmax(abs(v(fb)-v(xdamp.idle_b)))
let stress[51] = vecmax(abs(v(idle)-v(sw)))
let stress[52] = vecmax(abs(v(idle)-v(xdamp.idle_b)))
let stress[53] = vecmax(abs(v(ls)-v(xdut.enls_b)))
let stress[54] = vecmax(abs(v(ls)-v(xdut.ls_n)))
let stress[55] = vecmax(abs(v(ls)-v(xdut.rcd)))
let stress[56] = vecmax(abs(v(ls)-v(xdut.rgn)))
let stress[57] = vecmax(abs(v(soft)-v(xdut.rgr)))
let stress[58] = vecmax(abs(v(soft)-v(xdut.soft_b)))
let stress[59] = vecmax(abs(v(sw)-v(xdamp.idle_b)))
let stress[60] = vecmax(abs(v(sw)-v(xdut.rge)))
let stress[61] = vecmax(abs(v(vl)-v(xdut.enrdy)))
let stress[62] = vecmax(abs(v(vl)-v(xdut.o2v_b)))
let stress[63] = vecmax(abs(v(xdut.b0)-v(xdut.pb)))
let stress[64] = vecmax(abs(v(xdut.b1)-v(xdut.en_b)))
let stress[65] = vecmax(abs(v(xdut.b1)-v(xdut.pb)))
let stress[66] = vecmax(abs(v(xdut.b2)-v(xdut.en_b)))
let stress[67] = vecmax(abs(v(xdut.b2)-v(xdut.pb)))
let stress[68] = vecmax(abs(v(xdut.b3)-v(xdut.en_b)))
let stress[69] = vecmax(abs(v(xdut.b3)-v(xdut.pb)))
let stress[70] = vecmax(abs(v(xdut.b4)-v(xdut.en_b)))
let stress[71] = vecmax(abs(v(xdut.b4)-v(xdut.pb)))
let stress[72] = vecmax(abs(v(xdut.br)-v(xdut.pb)))
let stress[73] = vecmax(abs(v(xdut.cmp_en_b)-v(xdut.vg)))
let stress[74] = vecmax(abs(v(xdut.en_b)-v(xdut.o1v)))
let stress[75] = vecmax(abs(v(xdut.en_b)-v(xdut.o1z)))
let stress[76] = vecmax(abs(v(xdut.en_b)-v(xdut.o2v)))
let stress[77] = vecmax(abs(v(xdut.en_b)-v(xdut.o2z)))
let stress[78] = vecmax(abs(v(xdut.en_b)-v(zen)))
let stress[79] = vecmax(abs(v(xdut.enls_b)-v(zc)))
let stress[80] = vecmax(abs(v(xdut.enls_b)-v(zen)))
let stress[81] = vecmax(abs(v(xdut.enrdy)-v(xdut.enrdy_b)))
let stress[82] = vecmax(abs(v(xdut.enrdy_b)-v(xdut.ready)))
let stress[83] = vecmax(abs(v(xdut.enrdy_b)-v(zen)))
let stress[84] = vecmax(abs(v(xdut.ls_del)-v(xdut.rcd)))
let stress[85] = vecmax(abs(v(xdut.ls_del)-v(xdut.rgn)))
let stress[86] = vecmax(abs(v(xdut.o1v)-v(xdut.o2v)))
let stress[87] = vecmax(abs(v(xdut.o1v)-v(xdut.pb)))
let stress[88] = vecmax(abs(v(xdut.o1v)-v(xdut.ready_b)))
let stress[89] = vecmax(abs(v(xdut.o1v)-v(xdut.vg)))
let stress[90] = vecmax(abs(v(xdut.o1z)-v(xdut.o2z)))
let stress[91] = vecmax(abs(v(xdut.o1z)-v(xdut.pb)))
let stress[92] = vecmax(abs(v(xdut.o1z)-v(xdut.rgn)))
let stress[93] = vecmax(abs(v(xdut.o1z)-v(xdut.vg)))
let stress[94] = vecmax(abs(v(xdut.o2v)-v(xdut.o2v_b)))
let stress[95] = vecmax(abs(v(xdut.o2v)-v(xdut.pb)))
let stress[96] = vecmax(abs(v(xdut.o2z)-v(xdut.pb)))
let stress[97] = vecmax(abs(v(xdut.o2z)-v(zc)))
let stress[98] = vecmax(abs(v(xdut.pb)-v(xdut.vg)))
let stress[99] = vecmax(abs(v(xdut.rcv)-v(xdut.ready)))
let stress[100] = vecmax(abs(v(xdut.rcv)-v(xdut.rg)))
let stress[101] = vecmax(abs(v(xdut.ready)-v(xdut.ready_b)))
let stress[102] = vecmax(abs(v(xdut.rg)-v(xdut.rge)))
let stress[103] = vecmax(abs(v(xdut.rg)-v(xdut.rgn)))
let stress[104] = vecmax(abs(v(xdut.rg)-v(xdut.sv)))
let stress[105] = vecmax(abs(v(xdut.rg)-v(xdut.sz)))
let stress[106] = vecmax(abs(v(xdut.rg)-v(xdut.v1)))
let stress[107] = vecmax(abs(v(xdut.rg)-v(xdut.v10)))
let stress[108] = vecmax(abs(v(xdut.rg)-v(xdut.v11)))
let stress[109] = vecmax(abs(v(xdut.rg)-v(xdut.v12)))
let stress[110] = vecmax(abs(v(xdut.rg)-v(xdut.v13)))
let stress[111] = vecmax(abs(v(xdut.rg)-v(xdut.v14)))
let stress[112] = vecmax(abs(v(xdut.rg)-v(xdut.v15)))
let stress[113] = vecmax(abs(v(xdut.rg)-v(xdut.v16)))
let stress[114] = vecmax(abs(v(xdut.rg)-v(xdut.v17)))
let stress[115] = vecmax(abs(v(xdut.rg)-v(xdut.v18)))
let stress[116] = vecmax(abs(v(xdut.rg)-v(xdut.v2)))
let stress[117] = vecmax(abs(v(xdut.rg)-v(xdut.v3)))
let stress[118] = vecmax(abs(v(xdut.rg)-v(xdut.v4)))
let stress[119] = vecmax(abs(v(xdut.rg)-v(xdut.v5)))
let stress[120] = vecmax(abs(v(xdut.rg)-v(xdut.v6)))
let stress[121] = vecmax(abs(v(xdut.rg)-v(xdut.v7)))
let stress[122] = vecmax(abs(v(xdut.rg)-v(xdut.v8)))
let stress[123] = vecmax(abs(v(xdut.rg)-v(xdut.v9)))
let stress[124] = vecmax(abs(v(xdut.rg)-v(xdut.vr)))
let stress[125] = vecmax(abs(v(xdut.rg)-v(xdut.vt)))
let stress[126] = vecmax(abs(v(xdut.rg)-v(xdut.w1)))
let stress[127] = vecmax(abs(v(xdut.rg)-v(xdut.w10)))
let stress[128] = vecmax(abs(v(xdut.rg)-v(xdut.w11)))
let stress[129] = vecmax(abs(v(xdut.rg)-v(xdut.w12)))
let stress[130] = vecmax(abs(v(xdut.rg)-v(xdut.w13)))
let stress[131] = vecmax(abs(v(xdut.rg)-v(xdut.w14)))
let stress[132] = vecmax(abs(v(xdut.rg)-v(xdut.w15)))
let stress[133] = vecmax(abs(v(xdut.rg)-v(xdut.w16)))
let stress[134] = vecmax(abs(v(xdut.rg)-v(xdut.w17)))
let stress[135] = vecmax(abs(v(xdut.rg)-v(xdut.w18)))
let stress[136] = vecmax(abs(v(xdut.rg)-v(xdut.w19)))
let stress[137] = vecmax(abs(v(xdut.rg)-v(xdut.w2)))
let stress[138] = vecmax(abs(v(xdut.rg)-v(xdut.w20)))
let stress[139] = vecmax(abs(v(xdut.rg)-v(xdut.w21)))
let stress[140] = vecmax(abs(v(xdut.rg)-v(xdut.w3)))
let stress[141] = vecmax(abs(v(xdut.rg)-v(xdut.w4)))
let stress[142] = vecmax(abs(v(xdut.rg)-v(xdut.w5)))
let stress[143] = vecmax(abs(v(xdut.rg)-v(xdut.w6)))
let stress[144] = vecmax(abs(v(xdut.rg)-v(xdut.w7)))
let stress[145] = vecmax(abs(v(xdut.rg)-v(xdut.w8)))
let stress[146] = vecmax(abs(v(xdut.rg)-v(xdut.w9)))
let stress[147] = vecmax(abs(v(xdut.rg)-v(xdut.z1)))
let stress[148] = vecmax(abs(v(xdut.rg)-v(xdut.z2)))
let stress[149] = vecmax(abs(v(xdut.rg)-v(xdut.z3)))
let stress[150] = vecmax(abs(v(xdut.rg)-v(xdut.z4)))
let stress[151] = vecmax(abs(v(xdut.rg)-v(xdut.z5)))
let stress[152] = vecmax(abs(v(xdut.rg)-v(xdut.z6)))
let stress[153] = vecmax(abs(v(xdut.rge)-v(xdut.rgn)))
let stress[154] = vecmax(abs(v(xdut.rge)-v(xdut.ve)))
let stress[155] = vecmax(abs(v(xdut.rge)-v(xdut.z6)))
let stress[156] = vecmax(abs(v(xdut.rgn)-v(xdut.rgr)))
let stress[157] = vecmax(abs(v(xdut.rgn)-v(xdut.rgs)))
let stress[158] = vecmax(abs(v(xdut.rgr)-v(xdut.ve)))
let stress[159] = vecmax(abs(v(xdut.rgr)-v(xdut.vr)))
let stress[160] = vecmax(abs(v(xdut.rgs)-v(xdut.soft_b)))
let stress[161] = vecmax(abs(v(xdut.rgs)-v(xdut.ve)))
let stress[162] = vecmax(abs(v(xdut.rgs)-v(xdut.w16)))
let stress[163] = vecmax(abs(v(xdut.sv)-v(xdut.vg)))
let stress[164] = vecmax(abs(v(xdut.sz)-v(xdut.vg)))

set pairs = ( 0/avdd:xmsw0,xmswr 0/cmp_en:x13 0/idle:xmin 0/ls:x14,x7,x9 )
set pairs = ( $pairs 0/soft:x11,x2 0/xdut.b0:xmsw0 0/xdut.br:xmswr 0/xdut.cmp_en_b:xmc0 )
set pairs = ( $pairs 0/xdut.en_b:xmc1,xmc2,xmc3,xmc4 0/xdut.enls_b:x4 0/xdut.enrdy:x6 0/xdut.enrdy_b:x15 )
set pairs = ( $pairs 0/xdut.ls_del:x9 0/xdut.o1v:xm2v 0/xdut.o1z:xm2z 0/xdut.o2v:x5 )
set pairs = ( $pairs 0/xdut.o2v_b:x6 0/xdut.o2z:x4 0/xdut.rcd:x8 0/xdut.rcv:x16 )
set pairs = ( $pairs 0/xdut.ready:x17,x18 0/xdut.ready_b:xmkv 0/xdut.rg:xmgd 0/xdut.rgn:x10,x11,x12,xmkz )
set pairs = ( $pairs 0/xdut.soft_b:x12 0/xdut.vg:xmd 0/zen:x1,x14,x17 avdd/cmp_en:x13,xmpc )
set pairs = ( $pairs avdd/idle:xmip avdd/ls:x14,x7,x9,xmrd avdd/soft:x11,x2 avdd/xdut.en_b:xmsw1,xmsw2,xmsw3,xmsw4 )
set pairs = ( $pairs avdd/xdut.enls_b:x4 avdd/xdut.enrdy:x6 avdd/xdut.enrdy_b:x15 avdd/xdut.ls_del:x9 )
set pairs = ( $pairs avdd/xdut.o2v:x5 avdd/xdut.o2v_b:x6 avdd/xdut.o2z:x4 avdd/xdut.rcd:x8 )
set pairs = ( $pairs avdd/xdut.rcv:x16 avdd/xdut.ready:x17,x18 avdd/xdut.rg:xmrv avdd/xdut.rgn:x10,x11,x12,xmgu )
set pairs = ( $pairs avdd/xdut.soft_b:x12 avdd/zen:x1,x14,x17 cmp_en/ibias:xmns cmp_en/xdut.cmp_en_b:x13 )
set pairs = ( $pairs cmp_en/xdut.pb:xmns,xmpc fb/idle:xmtn fb/xdamp.idle_b:xmtp idle/sw:xmtn )
set pairs = ( $pairs idle/xdamp.idle_b:xmin,xmip ls/xdut.enls_b:x14 ls/xdut.ls_n:x7 ls/xdut.rcd:xmrd )
set pairs = ( $pairs ls/xdut.rgn:x9 soft/xdut.rgr:x11 soft/xdut.soft_b:x2 sw/xdamp.idle_b:xmtp )
set pairs = ( $pairs sw/xdut.rge:xmev,xmrz6 vl/xdut.enrdy:x6 vl/xdut.o2v_b:x6 xdut.b0/xdut.pb:xmp0 )
set pairs = ( $pairs xdut.b1/xdut.en_b:xmsw1 xdut.b1/xdut.pb:xmp1 xdut.b2/xdut.en_b:xmsw2 xdut.b2/xdut.pb:xmp2 )
set pairs = ( $pairs xdut.b3/xdut.en_b:xmsw3 xdut.b3/xdut.pb:xmp3 xdut.b4/xdut.en_b:xmsw4 xdut.b4/xdut.pb:xmp4 )
set pairs = ( $pairs xdut.br/xdut.pb:xmpr xdut.cmp_en_b/xdut.vg:xmc0 xdut.en_b/xdut.o1v:xmc2 xdut.en_b/xdut.o1z:xmc1 )
set pairs = ( $pairs xdut.en_b/xdut.o2v:xmc4 xdut.en_b/xdut.o2z:xmc3 xdut.en_b/zen:x1 xdut.enls_b/zc:x4 )
set pairs = ( $pairs xdut.enls_b/zen:x14 xdut.enrdy/xdut.enrdy_b:x15 xdut.enrdy_b/xdut.ready:x17 xdut.enrdy_b/zen:x17 )
set pairs = ( $pairs xdut.ls_del/xdut.rcd:x8 xdut.ls_del/xdut.rgn:x9 xdut.o1v/xdut.o2v:xm2v xdut.o1v/xdut.pb:xmp2 )
set pairs = ( $pairs xdut.o1v/xdut.ready_b:xmkv xdut.o1v/xdut.vg:xmv xdut.o1z/xdut.o2z:xm2z xdut.o1z/xdut.pb:xmp1 )
set pairs = ( $pairs xdut.o1z/xdut.rgn:xmkz xdut.o1z/xdut.vg:xmz xdut.o2v/xdut.o2v_b:x5 xdut.o2v/xdut.pb:xmp4 )
set pairs = ( $pairs xdut.o2z/xdut.pb:xmp3 xdut.o2z/zc:x4 xdut.pb/xdut.vg:xmp0 xdut.rcv/xdut.ready:x16 )
set pairs = ( $pairs xdut.rcv/xdut.rg:xmrv xdut.ready/xdut.ready_b:x18 xdut.rg/xdut.rge:xmgd xdut.rg/xdut.rgn:x10 )
set pairs = ( $pairs xdut.rg/xdut.sv:xmrv0 xdut.rg/xdut.sz:xmrz0 xdut.rg/xdut.v1:xmrv0,xmrv1 xdut.rg/xdut.v10:xmrv10,xmrv9 )
set pairs = ( $pairs xdut.rg/xdut.v11:xmrv10,xmrv11 xdut.rg/xdut.v12:xmrv11,xmrv12 xdut.rg/xdut.v13:xmrv12,xmrv13 xdut.rg/xdut.v14:xmrv13,xmrv14 )
set pairs = ( $pairs xdut.rg/xdut.v15:xmrv14,xmrv15 xdut.rg/xdut.v16:xmrv15,xmrv16 xdut.rg/xdut.v17:xmrv16,xmrv17 xdut.rg/xdut.v18:xmrv17,xmrv18 )
set pairs = ( $pairs xdut.rg/xdut.v2:xmrv1,xmrv2 xdut.rg/xdut.v3:xmrv2,xmrv3 xdut.rg/xdut.v4:xmrv3,xmrv4 xdut.rg/xdut.v5:xmrv4,xmrv5 )
set pairs = ( $pairs xdut.rg/xdut.v6:xmrv5,xmrv6 xdut.rg/xdut.v7:xmrv6,xmrv7 xdut.rg/xdut.v8:xmrv7,xmrv8 xdut.rg/xdut.v9:xmrv8,xmrv9 )
set pairs = ( $pairs xdut.rg/xdut.vr:xmrw21 xdut.rg/xdut.vt:xmrv18,xmrw0 xdut.rg/xdut.w1:xmrw0,xmrw1 xdut.rg/xdut.w10:xmrw10,xmrw9 )
set pairs = ( $pairs xdut.rg/xdut.w11:xmrw10,xmrw11 xdut.rg/xdut.w12:xmrw11,xmrw12 xdut.rg/xdut.w13:xmrw12,xmrw13 xdut.rg/xdut.w14:xmrw13,xmrw14 )
set pairs = ( $pairs xdut.rg/xdut.w15:xmrw14,xmrw15 xdut.rg/xdut.w16:xmrw15,xmrw16 xdut.rg/xdut.w17:xmrw16,xmrw17 xdut.rg/xdut.w18:xmrw17,xmrw18 )
set pairs = ( $pairs xdut.rg/xdut.w19:xmrw18,xmrw19 xdut.rg/xdut.w2:xmrw1,xmrw2 xdut.rg/xdut.w20:xmrw19,xmrw20 xdut.rg/xdut.w21:xmrw20,xmrw21 )
set pairs = ( $pairs xdut.rg/xdut.w3:xmrw2,xmrw3 xdut.rg/xdut.w4:xmrw3,xmrw4 xdut.rg/xdut.w5:xmrw4,xmrw5 xdut.rg/xdut.w6:xmrw5,xmrw6 )
set pairs = ( $pairs xdut.rg/xdut.w7:xmrw6,xmrw7 xdut.rg/xdut.w8:xmrw7,xmrw8 xdut.rg/xdut.w9:xmrw8,xmrw9 xdut.rg/xdut.z1:xmrz0,xmrz1 )
set pairs = ( $pairs xdut.rg/xdut.z2:xmrz1,xmrz2 xdut.rg/xdut.z3:xmrz2,xmrz3 xdut.rg/xdut.z4:xmrz3,xmrz4 xdut.rg/xdut.z5:xmrz4,xmrz5 )
set pairs = ( $pairs xdut.rg/xdut.z6:xmrz5 xdut.rge/xdut.rgn:xmgu xdut.rge/xdut.ve:xmev xdut.rge/xdut.z6:xmrz6 )
set pairs = ( $pairs xdut.rgn/xdut.rgr:x11 xdut.rgn/xdut.rgs:x12 xdut.rgr/xdut.ve:xmsr xdut.rgr/xdut.vr:xmsr )
set pairs = ( $pairs xdut.rgs/xdut.soft_b:x12 xdut.rgs/xdut.ve:xmss xdut.rgs/xdut.w16:xmss xdut.sv/xdut.vg:xmv )
set pairs = ( $pairs xdut.sz/xdut.vg:xmz )

* report the worst pair, then the figure to the millivolt
let device_v_max = vecmax(stress)
let index = 0
while index lt length(stress)
  if stress[index] gt device_v_max - 1e-6
    let position = index + 1
    set position = $&position
    echo "worst pair: $pairs[$position] at $&device_v_max V"
  end
  let index = index + 1
end
let device_v_max = floor(device_v_max * 1000 + 0.5) / 1000
echo "device_v_max = $&device_v_max"
.endc
