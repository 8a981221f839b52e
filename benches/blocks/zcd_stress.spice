* zcd and damper gate-oxide checks

* Written by benches/measure/stress_pairs.py from the zcd and damper netlists;
* rerun it after a change to either cell. Kit cells are checked from their
* inputs to their output and rails.
.control
compose stress start=0 stop=152 step=1
let stress[0] = vecmax(abs(v(avdd)))
let stress[1] = vecmax(abs(v(cmp_en)))
let stress[2] = vecmax(abs(v(gn)))
let stress[3] = vecmax(abs(v(idle)))
let stress[4] = vecmax(abs(v(ls)))
let stress[5] = vecmax(abs(v(soft)))
let stress[6] = vecmax(abs(v(xdamp.ds)))
let stress[7] = vecmax(abs(v(xdamp.mid)))
let stress[8] = vecmax(abs(v(xdut.b0)))
let stress[9] = vecmax(abs(v(xdut.br)))
let stress[10] = vecmax(abs(v(xdut.cmp_en_b)))
let stress[11] = vecmax(abs(v(xdut.en_b)))
let stress[12] = vecmax(abs(v(xdut.enls_b)))
let stress[13] = vecmax(abs(v(xdut.enrdy)))
let stress[14] = vecmax(abs(v(xdut.enrdy_b)))
let stress[15] = vecmax(abs(v(xdut.gnf)))
let stress[16] = vecmax(abs(v(xdut.ls_n)))
let stress[17] = vecmax(abs(v(xdut.o1v)))
let stress[18] = vecmax(abs(v(xdut.o1z)))
let stress[19] = vecmax(abs(v(xdut.o2v)))
let stress[20] = vecmax(abs(v(xdut.o2v_b)))
let stress[21] = vecmax(abs(v(xdut.o2z)))
let stress[22] = vecmax(abs(v(xdut.rcv)))
let stress[23] = vecmax(abs(v(xdut.ready)))
let stress[24] = vecmax(abs(v(xdut.ready_b)))
let stress[25] = vecmax(abs(v(xdut.rg)))
let stress[26] = vecmax(abs(v(xdut.rgn)))
let stress[27] = vecmax(abs(v(xdut.soft_b)))
let stress[28] = vecmax(abs(v(xdut.vg)))
let stress[29] = vecmax(abs(v(zen)))
let stress[30] = vecmax(abs(v(avdd)-v(cmp_en)))
let stress[31] = vecmax(abs(v(avdd)-v(idle)))
let stress[32] = vecmax(abs(v(avdd)-v(ls)))
let stress[33] = vecmax(abs(v(avdd)-v(soft)))
let stress[34] = vecmax(abs(v(avdd)-v(xdut.en_b)))
let stress[35] = vecmax(abs(v(avdd)-v(xdut.enls_b)))
let stress[36] = vecmax(abs(v(avdd)-v(xdut.enrdy)))
let stress[37] = vecmax(abs(v(avdd)-v(xdut.enrdy_b)))
let stress[38] = vecmax(abs(v(avdd)-v(xdut.gnf)))
let stress[39] = vecmax(abs(v(avdd)-v(xdut.o2v)))
let stress[40] = vecmax(abs(v(avdd)-v(xdut.o2v_b)))
let stress[41] = vecmax(abs(v(avdd)-v(xdut.o2z)))
let stress[42] = vecmax(abs(v(avdd)-v(xdut.rcv)))
let stress[43] = vecmax(abs(v(avdd)-v(xdut.rdyq)))
let stress[44] = vecmax(abs(v(avdd)-v(xdut.ready)))
let stress[45] = vecmax(abs(v(avdd)-v(xdut.ready_b)))
let stress[46] = vecmax(abs(v(avdd)-v(xdut.rg)))
let stress[47] = vecmax(abs(v(avdd)-v(xdut.rgn)))
let stress[48] = vecmax(abs(v(avdd)-v(xdut.vg)))
let stress[49] = vecmax(abs(v(avdd)-v(zen)))
let stress[50] = vecmax(abs(v(cmp_en)-v(ibias)))
let stress[51] = vecmax(abs(v(cmp_en)-v(xdut.cmp_en_b)))
let stress[52] = vecmax(abs(v(cmp_en)-v(xdut.pb)))
let stress[53] = vecmax(abs(v(fb)-v(xdamp.idle_b)))
let stress[54] = vecmax(abs(v(idle)-v(xdamp.idle_bf)))
let stress[55] = vecmax(abs(v(ls)-v(xdut.enls_b)))
let stress[56] = vecmax(abs(v(ls)-v(xdut.ls_nf)))
let stress[57] = vecmax(abs(v(ls)-v(xdut.ready_b)))
let stress[58] = vecmax(abs(v(ls)-v(xdut.rge)))
let stress[59] = vecmax(abs(v(ls)-v(xdut.rgn)))
let stress[60] = vecmax(abs(v(soft)-v(xdut.rg)))
let stress[61] = vecmax(abs(v(soft)-v(xdut.rgr)))
let stress[62] = vecmax(abs(v(soft)-v(xdut.soft_b)))
let stress[63] = vecmax(abs(v(sw)-v(xdut.rge)))
let stress[64] = vecmax(abs(v(vl)-v(xdut.enrdy)))
let stress[65] = vecmax(abs(v(vl)-v(xdut.o2v_b)))
let stress[66] = vecmax(abs(v(xdamp.idle_b)-v(xdamp.mid)))
let stress[67] = vecmax(abs(v(xdut.b0)-v(xdut.pb)))
let stress[68] = vecmax(abs(v(xdut.b1)-v(xdut.en_b)))
let stress[69] = vecmax(abs(v(xdut.b1)-v(xdut.pb)))
let stress[70] = vecmax(abs(v(xdut.b2)-v(xdut.en_b)))
let stress[71] = vecmax(abs(v(xdut.b2)-v(xdut.pb)))
let stress[72] = vecmax(abs(v(xdut.b3)-v(xdut.en_b)))
let stress[73] = vecmax(abs(v(xdut.b3)-v(xdut.pb)))
let stress[74] = vecmax(abs(v(xdut.b4)-v(xdut.en_b)))
let stress[75] = vecmax(abs(v(xdut.b4)-v(xdut.pb)))
let stress[76] = vecmax(abs(v(xdut.br)-v(xdut.pb)))
let stress[77] = vecmax(abs(v(xdut.cmp_en_b)-v(xdut.vg)))
let stress[78] = vecmax(abs(v(xdut.en_b)-v(xdut.o1v)))
let stress[79] = vecmax(abs(v(xdut.en_b)-v(xdut.o1z)))
let stress[80] = vecmax(abs(v(xdut.en_bf)-v(zen)))
let stress[81] = vecmax(abs(v(xdut.enls_b)-v(zc)))
let stress[82] = vecmax(abs(v(xdut.enls_b)-v(zen)))
let stress[83] = vecmax(abs(v(xdut.enrdy)-v(xdut.enrdy_b)))
let stress[84] = vecmax(abs(v(xdut.enrdy_b)-v(xdut.ready)))
let stress[85] = vecmax(abs(v(xdut.enrdy_b)-v(zen)))
let stress[86] = vecmax(abs(v(xdut.gnf)-v(xdut.ls_n)))
let stress[87] = vecmax(abs(v(xdut.gnf)-v(xdut.rgn)))
let stress[88] = vecmax(abs(v(xdut.ls_n)-v(xdut.sv)))
let stress[89] = vecmax(abs(v(xdut.ls_n)-v(xdut.sz)))
let stress[90] = vecmax(abs(v(xdut.o1v)-v(xdut.o2v)))
let stress[91] = vecmax(abs(v(xdut.o1v)-v(xdut.pb)))
let stress[92] = vecmax(abs(v(xdut.o1v)-v(xdut.rgn)))
let stress[93] = vecmax(abs(v(xdut.o1v)-v(xdut.vg)))
let stress[94] = vecmax(abs(v(xdut.o1z)-v(xdut.o2z)))
let stress[95] = vecmax(abs(v(xdut.o1z)-v(xdut.pb)))
let stress[96] = vecmax(abs(v(xdut.o1z)-v(xdut.ready_b)))
let stress[97] = vecmax(abs(v(xdut.o1z)-v(xdut.vg)))
let stress[98] = vecmax(abs(v(xdut.o2v)-v(xdut.o2v_b)))
let stress[99] = vecmax(abs(v(xdut.o2v)-v(xdut.pb)))
let stress[100] = vecmax(abs(v(xdut.o2v)-v(xdut.rdyq)))
let stress[101] = vecmax(abs(v(xdut.o2v_b)-v(xdut.vg)))
let stress[102] = vecmax(abs(v(xdut.o2z)-v(xdut.pb)))
let stress[103] = vecmax(abs(v(xdut.o2z)-v(xdut.rdyq)))
let stress[104] = vecmax(abs(v(xdut.o2z)-v(zc)))
let stress[105] = vecmax(abs(v(xdut.pb)-v(xdut.vg)))
let stress[106] = vecmax(abs(v(xdut.rcv)-v(xdut.ready)))
let stress[107] = vecmax(abs(v(xdut.rcv)-v(xdut.rg)))
let stress[108] = vecmax(abs(v(xdut.rdyq)-v(xdut.ready_b)))
let stress[109] = vecmax(abs(v(xdut.rdyq)-v(xdut.vg)))
let stress[110] = vecmax(abs(v(xdut.ready)-v(xdut.ready_b)))
let stress[111] = vecmax(abs(v(xdut.rg)-v(xdut.rge)))
let stress[112] = vecmax(abs(v(xdut.rg)-v(xdut.rgn)))
let stress[113] = vecmax(abs(v(xdut.rg)-v(xdut.soft_b)))
let stress[114] = vecmax(abs(v(xdut.rg)-v(xdut.sv)))
let stress[115] = vecmax(abs(v(xdut.rg)-v(xdut.sz)))
let stress[116] = vecmax(abs(v(xdut.rg)-v(xdut.v1)))
let stress[117] = vecmax(abs(v(xdut.rg)-v(xdut.v2)))
let stress[118] = vecmax(abs(v(xdut.rg)-v(xdut.v3)))
let stress[119] = vecmax(abs(v(xdut.rg)-v(xdut.v4)))
let stress[120] = vecmax(abs(v(xdut.rg)-v(xdut.v5)))
let stress[121] = vecmax(abs(v(xdut.rg)-v(xdut.v6)))
let stress[122] = vecmax(abs(v(xdut.rg)-v(xdut.v7)))
let stress[123] = vecmax(abs(v(xdut.rg)-v(xdut.v8)))
let stress[124] = vecmax(abs(v(xdut.rg)-v(xdut.vr)))
let stress[125] = vecmax(abs(v(xdut.rg)-v(xdut.vt)))
let stress[126] = vecmax(abs(v(xdut.rg)-v(xdut.w1)))
let stress[127] = vecmax(abs(v(xdut.rg)-v(xdut.w10)))
let stress[128] = vecmax(abs(v(xdut.rg)-v(xdut.w2)))
let stress[129] = vecmax(abs(v(xdut.rg)-v(xdut.w3)))
let stress[130] = vecmax(abs(v(xdut.rg)-v(xdut.w4)))
let stress[131] = vecmax(abs(v(xdut.rg)-v(xdut.w5)))
let stress[132] = vecmax(abs(v(xdut.rg)-v(xdut.w6)))
let stress[133] = vecmax(abs(v(xdut.rg)-v(xdut.w7)))
let stress[134] = vecmax(abs(v(xdut.rg)-v(xdut.w8)))
let stress[135] = vecmax(abs(v(xdut.rg)-v(xdut.w9)))
let stress[136] = vecmax(abs(v(xdut.rg)-v(xdut.z1)))
let stress[137] = vecmax(abs(v(xdut.rg)-v(xdut.z2)))
let stress[138] = vecmax(abs(v(xdut.rg)-v(xdut.z3)))
let stress[139] = vecmax(abs(v(xdut.rge)-v(xdut.rgn)))
let stress[140] = vecmax(abs(v(xdut.rge)-v(xdut.ve)))
let stress[141] = vecmax(abs(v(xdut.rge)-v(xdut.vg)))
let stress[142] = vecmax(abs(v(xdut.rge)-v(xdut.z3)))
let stress[143] = vecmax(abs(v(xdut.rgn)-v(xdut.rgr)))
let stress[144] = vecmax(abs(v(xdut.rgn)-v(xdut.rgs)))
let stress[145] = vecmax(abs(v(xdut.rgn)-v(xdut.rgx)))
let stress[146] = vecmax(abs(v(xdut.rgr)-v(xdut.ve)))
let stress[147] = vecmax(abs(v(xdut.rgr)-v(xdut.vr)))
let stress[148] = vecmax(abs(v(xdut.rgs)-v(xdut.soft_b)))
let stress[149] = vecmax(abs(v(xdut.rgs)-v(xdut.ve)))
let stress[150] = vecmax(abs(v(xdut.rgs)-v(xdut.w8)))
let stress[151] = vecmax(abs(v(xdut.sv)-v(xdut.vg)))
let stress[152] = vecmax(abs(v(xdut.sz)-v(xdut.vg)))

set pairs = ( 0/avdd:xmsw0,xmswr 0/cmp_en:x13 0/gn:xmpg 0/idle:xmin )
set pairs = ( $pairs 0/ls:x14,x18,x7,x9,xmgl 0/soft:x2,xmnr1 0/xdamp.ds:xmpc 0/xdamp.mid:xmpc )
set pairs = ( $pairs 0/xdut.b0:xmsw0 0/xdut.br:xmswr 0/xdut.cmp_en_b:xmc0 0/xdut.en_b:xmc1,xmc2 )
set pairs = ( $pairs 0/xdut.enls_b:x4 0/xdut.enrdy:x6 0/xdut.enrdy_b:x15 0/xdut.gnf:x9,xmpg )
set pairs = ( $pairs 0/xdut.ls_n:xmcsv,xmcsz,xmng 0/xdut.o1v:xm2v 0/xdut.o1z:xm2z 0/xdut.o2v:x5 )
set pairs = ( $pairs 0/xdut.o2v_b:x6 0/xdut.o2z:x4 0/xdut.rcv:x16 0/xdut.ready:x17,x18 )
set pairs = ( $pairs 0/xdut.ready_b:x19,xmkz 0/xdut.rg:xmgd 0/xdut.rgn:x10,xmkv,xmnr2,xmns2,xmrg 0/xdut.soft_b:xmns1 )
set pairs = ( $pairs 0/xdut.vg:xmd 0/zen:x1,x14,x17 avdd/cmp_en:x13,xmpc avdd/idle:xmip )
set pairs = ( $pairs avdd/ls:x14,x18,x7,x9 avdd/soft:x2 avdd/xdut.en_b:xmsw1,xmsw2,xmsw3,xmsw4 avdd/xdut.enls_b:x4 )
set pairs = ( $pairs avdd/xdut.enrdy:x6 avdd/xdut.enrdy_b:x15 avdd/xdut.gnf:x9 avdd/xdut.o2v:x5 )
set pairs = ( $pairs avdd/xdut.o2v_b:x6 avdd/xdut.o2z:x4 avdd/xdut.rcv:x16 avdd/xdut.rdyq:xmh3,xmh4 )
set pairs = ( $pairs avdd/xdut.ready:x17,x18 avdd/xdut.ready_b:x19 avdd/xdut.rg:xmrv avdd/xdut.rgn:x10 )
set pairs = ( $pairs avdd/xdut.vg:xmfe avdd/zen:x1,x14,x17 cmp_en/ibias:xmns cmp_en/xdut.cmp_en_b:x13 )
set pairs = ( $pairs cmp_en/xdut.pb:xmns,xmpc fb/xdamp.idle_b:xms idle/xdamp.idle_bf:xmin,xmip ls/xdut.enls_b:x14 )
set pairs = ( $pairs ls/xdut.ls_nf:x7 ls/xdut.ready_b:x18 ls/xdut.rge:xmgl ls/xdut.rgn:x9 )
set pairs = ( $pairs soft/xdut.rg:xmpr1 soft/xdut.rgr:xmnr1,xmpr1 soft/xdut.soft_b:x2 sw/xdut.rge:xmev,xmrz3 )
set pairs = ( $pairs vl/xdut.enrdy:x6 vl/xdut.o2v_b:x6 xdamp.idle_b/xdamp.mid:xms xdut.b0/xdut.pb:xmp0 )
set pairs = ( $pairs xdut.b1/xdut.en_b:xmsw1 xdut.b1/xdut.pb:xmp1 xdut.b2/xdut.en_b:xmsw2 xdut.b2/xdut.pb:xmp2 )
set pairs = ( $pairs xdut.b3/xdut.en_b:xmsw3 xdut.b3/xdut.pb:xmp3 xdut.b4/xdut.en_b:xmsw4 xdut.b4/xdut.pb:xmp4 )
set pairs = ( $pairs xdut.br/xdut.pb:xmpr xdut.cmp_en_b/xdut.vg:xmc0 xdut.en_b/xdut.o1v:xmc2 xdut.en_b/xdut.o1z:xmc1 )
set pairs = ( $pairs xdut.en_bf/zen:x1 xdut.enls_b/zc:x4 xdut.enls_b/zen:x14 xdut.enrdy/xdut.enrdy_b:x15 )
set pairs = ( $pairs xdut.enrdy_b/xdut.ready:x17 xdut.enrdy_b/zen:x17 xdut.gnf/xdut.ls_n:xmng xdut.gnf/xdut.rgn:x9 )
set pairs = ( $pairs xdut.ls_n/xdut.sv:xmcsv xdut.ls_n/xdut.sz:xmcsz xdut.o1v/xdut.o2v:xm2v xdut.o1v/xdut.pb:xmp2 )
set pairs = ( $pairs xdut.o1v/xdut.rgn:xmkv xdut.o1v/xdut.vg:xmlv,xmv xdut.o1z/xdut.o2z:xm2z xdut.o1z/xdut.pb:xmp1 )
set pairs = ( $pairs xdut.o1z/xdut.ready_b:xmkz xdut.o1z/xdut.vg:xmlz,xmz xdut.o2v/xdut.o2v_b:x5 xdut.o2v/xdut.pb:xmp4 )
set pairs = ( $pairs xdut.o2v/xdut.rdyq:xmh4 xdut.o2v_b/xdut.vg:xmlz xdut.o2z/xdut.pb:xmp3 xdut.o2z/xdut.rdyq:xmh3 )
set pairs = ( $pairs xdut.o2z/zc:x4 xdut.pb/xdut.vg:xmp0 xdut.rcv/xdut.ready:x16 xdut.rcv/xdut.rg:xmrv )
set pairs = ( $pairs xdut.rdyq/xdut.ready_b:x19 xdut.rdyq/xdut.vg:xmlv xdut.ready/xdut.ready_b:x18 xdut.rg/xdut.rge:xmgd )
set pairs = ( $pairs xdut.rg/xdut.rgn:xmgu,xmrg xdut.rg/xdut.soft_b:xmps1 xdut.rg/xdut.sv:xmrv0 xdut.rg/xdut.sz:xmrz0 )
set pairs = ( $pairs xdut.rg/xdut.v1:xmrv0,xmrv1 xdut.rg/xdut.v2:xmrv1,xmrv2 xdut.rg/xdut.v3:xmrv2,xmrv3 xdut.rg/xdut.v4:xmrv3,xmrv4 )
set pairs = ( $pairs xdut.rg/xdut.v5:xmrv4,xmrv5 xdut.rg/xdut.v6:xmrv5,xmrv6 xdut.rg/xdut.v7:xmrv6,xmrv7 xdut.rg/xdut.v8:xmrv7,xmrv8 )
set pairs = ( $pairs xdut.rg/xdut.vr:xmrw10 xdut.rg/xdut.vt:xmrv8,xmrw0 xdut.rg/xdut.w1:xmrw0,xmrw1 xdut.rg/xdut.w10:xmrw10,xmrw9 )
set pairs = ( $pairs xdut.rg/xdut.w2:xmrw1,xmrw2 xdut.rg/xdut.w3:xmrw2,xmrw3 xdut.rg/xdut.w4:xmrw3,xmrw4 xdut.rg/xdut.w5:xmrw4,xmrw5 )
set pairs = ( $pairs xdut.rg/xdut.w6:xmrw5,xmrw6 xdut.rg/xdut.w7:xmrw6,xmrw7 xdut.rg/xdut.w8:xmrw7,xmrw8 xdut.rg/xdut.w9:xmrw8,xmrw9 )
set pairs = ( $pairs xdut.rg/xdut.z1:xmrz0,xmrz1 xdut.rg/xdut.z2:xmrz1,xmrz2 xdut.rg/xdut.z3:xmrz2 xdut.rge/xdut.rgn:xmgu )
set pairs = ( $pairs xdut.rge/xdut.ve:xmev xdut.rge/xdut.vg:xmfe xdut.rge/xdut.z3:xmrz3 xdut.rgn/xdut.rgr:xmnr2 )
set pairs = ( $pairs xdut.rgn/xdut.rgs:xmns2 xdut.rgn/xdut.rgx:x10 xdut.rgr/xdut.ve:xmsr xdut.rgr/xdut.vr:xmsr )
set pairs = ( $pairs xdut.rgs/xdut.soft_b:xmns1,xmps1 xdut.rgs/xdut.ve:xmss xdut.rgs/xdut.w8:xmss xdut.sv/xdut.vg:xmv )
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
