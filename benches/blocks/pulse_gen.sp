* pulse_gen block testbench

* supplies
vavdd avdd 0 {vdd}
vvin vin 0 {vdd}
vaux aux 0 1.8

* bias sinks of 2 uA for pulse_gen and zcd
iref aux nref 4u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=2 m=2
xnpg ibpg nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xnzc ibzc nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* power stage through the real driver
xpp vin sw gp sd vin_sense sw_sense power_pmos
xpn 0 sw gn power_nmos
xdriver vin 0 hs ls drv_en gp gn driver

* damper on IDLE, so every case starts with the ring on SW gone
xdamper avdd 0 sw out idle damper

* coil to a held output
lcoil sw coil 2.2u
rcoil coil out 0.1
vout out 0 1.2

* wire loads of the top cell
cwire_req req 0 20f
cwire_hs hs 0 15f
cwire_ls ls 0 15f
cwire_zc zc 0 10f
cwire_vl vl 0 10f
cwire_gp gp vin 200f
cwire_gn gn 0 200f

* case timing, set from the first pulse before the case record
* (LS rise, LS fall and the end of the blanking, from the REQ edge)
.param slot=1.5u edge=0.3n
.param d_ls=395n d_zc=535n d_bl=10n
.param d_lz={d_zc-d_ls}

* REQ through its source resistance, one case per slot from its
* start k*slot plus 100 ns
vreq reqd 0 pwl(0 0
* clean: 100 ns request from IDLE, SOFT low
+ 100n 0 101n {vdd} 200n {vdd} 201n 0
* idle_runt1, idle_runt2, idle_runt5: runts from IDLE, SOFT low
+ {1*slot+100n} 0 {1*slot+100n+edge} {vdd} {1*slot+101n} {vdd} {1*slot+101n+edge} 0
+ {2*slot+100n} 0 {2*slot+100n+edge} {vdd} {2*slot+102n} {vdd} {2*slot+102n+edge} 0
+ {3*slot+100n} 0 {3*slot+100n+edge} {vdd} {3*slot+105n} {vdd} {3*slot+105n+edge} 0
* idle_runt1_soft, idle_runt2_soft, idle_runt5_soft: the same with SOFT high
+ {4*slot+100n} 0 {4*slot+100n+edge} {vdd} {4*slot+101n} {vdd} {4*slot+101n+edge} 0
+ {5*slot+100n} 0 {5*slot+100n+edge} {vdd} {5*slot+102n} {vdd} {5*slot+102n+edge} 0
+ {6*slot+100n} 0 {6*slot+100n+edge} {vdd} {6*slot+105n} {vdd} {6*slot+105n+edge} 0
* hs_edges: a second request, dips of 1, 2 and 5 ns and runts during HS
+ {7*slot+100n} 0 {7*slot+100n+edge} {vdd} {7*slot+100n+0.1*d_ls} {vdd} {7*slot+100n+0.1*d_ls+edge} 0
+ {7*slot+100n+0.3*d_ls} 0 {7*slot+100n+0.3*d_ls+edge} {vdd}
+ {7*slot+100n+0.40*d_ls} {vdd} {7*slot+100n+0.40*d_ls+edge} 0 {7*slot+101n+0.40*d_ls} 0 {7*slot+101n+0.40*d_ls+edge} {vdd}
+ {7*slot+100n+0.45*d_ls} {vdd} {7*slot+100n+0.45*d_ls+edge} 0 {7*slot+102n+0.45*d_ls} 0 {7*slot+102n+0.45*d_ls+edge} {vdd}
+ {7*slot+100n+0.50*d_ls} {vdd} {7*slot+100n+0.50*d_ls+edge} 0 {7*slot+105n+0.50*d_ls} 0 {7*slot+105n+0.50*d_ls+edge} {vdd}
+ {7*slot+100n+0.6*d_ls} {vdd} {7*slot+100n+0.6*d_ls+edge} 0
+ {7*slot+100n+0.70*d_ls} 0 {7*slot+100n+0.70*d_ls+edge} {vdd} {7*slot+101n+0.70*d_ls} {vdd} {7*slot+101n+0.70*d_ls+edge} 0
+ {7*slot+100n+0.75*d_ls} 0 {7*slot+100n+0.75*d_ls+edge} {vdd} {7*slot+102n+0.75*d_ls} {vdd} {7*slot+102n+0.75*d_ls+edge} 0
+ {7*slot+100n+0.80*d_ls} 0 {7*slot+100n+0.80*d_ls+edge} {vdd} {7*slot+105n+0.80*d_ls} {vdd} {7*slot+105n+0.80*d_ls+edge} 0
* hs_dips_soft: SOFT high, dips of 1, 2 and 5 ns during HS, then REQ falls
+ {8*slot+100n} 0 {8*slot+100n+edge} {vdd}
+ {8*slot+100n+0.20*d_ls} {vdd} {8*slot+100n+0.20*d_ls+edge} 0 {8*slot+101n+0.20*d_ls} 0 {8*slot+101n+0.20*d_ls+edge} {vdd}
+ {8*slot+100n+0.35*d_ls} {vdd} {8*slot+100n+0.35*d_ls+edge} 0 {8*slot+102n+0.35*d_ls} 0 {8*slot+102n+0.35*d_ls+edge} {vdd}
+ {8*slot+100n+0.50*d_ls} {vdd} {8*slot+100n+0.50*d_ls+edge} 0 {8*slot+105n+0.50*d_ls} 0 {8*slot+105n+0.50*d_ls+edge} {vdd}
+ {8*slot+100n+0.7*d_ls} {vdd} {8*slot+100n+0.7*d_ls+edge} 0
* blank_runt1, blank_runt2, blank_runt5: runts inside the blanking
+ {9*slot+100n} 0 {9*slot+101n} {vdd} {9*slot+150n} {vdd} {9*slot+151n} 0
+ {9*slot+100n+d_ls+0.2*d_bl} 0 {9*slot+100n+d_ls+0.2*d_bl+edge} {vdd} {9*slot+101n+d_ls+0.2*d_bl} {vdd} {9*slot+101n+d_ls+0.2*d_bl+edge} 0
+ {10*slot+100n} 0 {10*slot+101n} {vdd} {10*slot+150n} {vdd} {10*slot+151n} 0
+ {10*slot+100n+d_ls+0.2*d_bl} 0 {10*slot+100n+d_ls+0.2*d_bl+edge} {vdd} {10*slot+102n+d_ls+0.2*d_bl} {vdd} {10*slot+102n+d_ls+0.2*d_bl+edge} 0
+ {11*slot+100n} 0 {11*slot+101n} {vdd} {11*slot+150n} {vdd} {11*slot+151n} 0
+ {11*slot+100n+d_ls+0.1*d_bl} 0 {11*slot+100n+d_ls+0.1*d_bl+edge} {vdd} {11*slot+105n+d_ls+0.1*d_bl} {vdd} {11*slot+105n+d_ls+0.1*d_bl+edge} 0
* blank_hold: REQ rises inside the blanking and stays high past its end
+ {12*slot+100n} 0 {12*slot+101n} {vdd} {12*slot+150n} {vdd} {12*slot+151n} 0
+ {12*slot+100n+d_ls+0.3*d_bl} 0 {12*slot+100n+d_ls+0.3*d_bl+edge} {vdd} {12*slot+130n+d_ls} {vdd} {12*slot+130n+d_ls+edge} 0
* ls_runt1, ls_runt2, ls_runt5: runts during LS after the blanking
+ {13*slot+100n} 0 {13*slot+101n} {vdd} {13*slot+150n} {vdd} {13*slot+151n} 0
+ {13*slot+100n+d_ls+0.3*d_lz} 0 {13*slot+100n+d_ls+0.3*d_lz+edge} {vdd} {13*slot+101n+d_ls+0.3*d_lz} {vdd} {13*slot+101n+d_ls+0.3*d_lz+edge} 0
+ {14*slot+100n} 0 {14*slot+101n} {vdd} {14*slot+150n} {vdd} {14*slot+151n} 0
+ {14*slot+100n+d_ls+0.3*d_lz} 0 {14*slot+100n+d_ls+0.3*d_lz+edge} {vdd} {14*slot+102n+d_ls+0.3*d_lz} {vdd} {14*slot+102n+d_ls+0.3*d_lz+edge} 0
+ {15*slot+100n} 0 {15*slot+101n} {vdd} {15*slot+150n} {vdd} {15*slot+151n} 0
+ {15*slot+100n+d_ls+0.3*d_lz} 0 {15*slot+100n+d_ls+0.3*d_lz+edge} {vdd} {15*slot+105n+d_ls+0.3*d_lz} {vdd} {15*slot+105n+d_ls+0.3*d_lz+edge} 0
* ls_runt1_soft, ls_runt2_soft, ls_runt5_soft: SOFT high, REQ held to the
* trip, runts once the coil is below the soft valley
+ {16*slot+100n} 0 {16*slot+101n} {vdd} {16*slot+102n+d_ls} {vdd} {16*slot+103n+d_ls} 0
+ {16*slot+100n+d_ls+0.6*d_lz} 0 {16*slot+100n+d_ls+0.6*d_lz+edge} {vdd} {16*slot+101n+d_ls+0.6*d_lz} {vdd} {16*slot+101n+d_ls+0.6*d_lz+edge} 0
+ {17*slot+100n} 0 {17*slot+101n} {vdd} {17*slot+102n+d_ls} {vdd} {17*slot+103n+d_ls} 0
+ {17*slot+100n+d_ls+0.6*d_lz} 0 {17*slot+100n+d_ls+0.6*d_lz+edge} {vdd} {17*slot+102n+d_ls+0.6*d_lz} {vdd} {17*slot+102n+d_ls+0.6*d_lz+edge} 0
+ {18*slot+100n} 0 {18*slot+101n} {vdd} {18*slot+102n+d_ls} {vdd} {18*slot+103n+d_ls} 0
+ {18*slot+100n+d_ls+0.6*d_lz} 0 {18*slot+100n+d_ls+0.6*d_lz+edge} {vdd} {18*slot+105n+d_ls+0.6*d_lz} {vdd} {18*slot+105n+d_ls+0.6*d_lz+edge} 0
* zc_early, zc_at, zc_late: REQ rises 2 ns before, at and 2 ns after the
* end of LS and stays high for 30 ns
+ {19*slot+100n} 0 {19*slot+101n} {vdd} {19*slot+150n} {vdd} {19*slot+151n} 0
+ {19*slot+98n+d_zc} 0 {19*slot+98n+d_zc+edge} {vdd} {19*slot+128n+d_zc} {vdd} {19*slot+128n+d_zc+edge} 0
+ {20*slot+100n} 0 {20*slot+101n} {vdd} {20*slot+150n} {vdd} {20*slot+151n} 0
+ {20*slot+100n+d_zc} 0 {20*slot+100n+d_zc+edge} {vdd} {20*slot+130n+d_zc} {vdd} {20*slot+130n+d_zc+edge} 0
+ {21*slot+100n} 0 {21*slot+101n} {vdd} {21*slot+150n} {vdd} {21*slot+151n} 0
+ {21*slot+102n+d_zc} 0 {21*slot+102n+d_zc+edge} {vdd} {21*slot+132n+d_zc} {vdd} {21*slot+132n+d_zc+edge} 0
* zc_runt1_soft, zc_runt2_soft, zc_runt5_soft: SOFT high, runts across the
* end of LS
+ {22*slot+100n} 0 {22*slot+101n} {vdd} {22*slot+102n+d_ls} {vdd} {22*slot+103n+d_ls} 0
+ {22*slot+99n+d_zc} 0 {22*slot+99n+d_zc+edge} {vdd} {22*slot+100n+d_zc} {vdd} {22*slot+100n+d_zc+edge} 0
+ {23*slot+100n} 0 {23*slot+101n} {vdd} {23*slot+102n+d_ls} {vdd} {23*slot+103n+d_ls} 0
+ {23*slot+99n+d_zc} 0 {23*slot+99n+d_zc+edge} {vdd} {23*slot+101n+d_zc} {vdd} {23*slot+101n+d_zc+edge} 0
+ {24*slot+100n} 0 {24*slot+101n} {vdd} {24*slot+102n+d_ls} {vdd} {24*slot+103n+d_ls} 0
+ {24*slot+98n+d_zc} 0 {24*slot+98n+d_zc+edge} {vdd} {24*slot+103n+d_zc} {vdd} {24*slot+103n+d_zc+edge} 0
* soft_end: SOFT high, REQ falls during HS
+ {25*slot+100n} 0 {25*slot+101n} {vdd} {25*slot+100n+0.4*d_ls} {vdd} {25*slot+101n+0.4*d_ls} 0
* soft_full: SOFT high, REQ held to the trip
+ {26*slot+100n} 0 {26*slot+101n} {vdd} {26*slot+102n+d_ls} {vdd} {26*slot+103n+d_ls} 0
* drv_off_hs, drv_off_ls: DRV_EN falls during HS and during LS
+ {27*slot+100n} 0 {27*slot+101n} {vdd} {27*slot+150n} {vdd} {27*slot+151n} 0
+ {28*slot+100n} 0 {28*slot+101n} {vdd} {28*slot+150n} {vdd} {28*slot+151n} 0)
rreq reqd req 1k

* SOFT high for cases 4 to 6, 8, 16 to 18 and 22 to 26
vsoft soft 0 pwl(0 0
+ {4*slot} 0 {4*slot+1n} {vdd} {7*slot} {vdd} {7*slot+1n} 0
+ {8*slot} 0 {8*slot+1n} {vdd} {9*slot} {vdd} {9*slot+1n} 0
+ {16*slot} 0 {16*slot+1n} {vdd} {19*slot} {vdd} {19*slot+1n} 0
+ {22*slot} 0 {22*slot+1n} {vdd} {27*slot} {vdd} {27*slot+1n} 0)

* DRV_EN up at 20 ns, low for 200 ns in HS of case 27 and for 300 ns in
* LS of case 28
vdrv drvd 0 pwl(0 0 20n 0 21n {vdd}
+ {27*slot+100n+0.5*d_ls} {vdd} {27*slot+101n+0.5*d_ls} 0 {27*slot+300n+0.5*d_ls} 0 {27*slot+301n+0.5*d_ls} {vdd}
+ {28*slot+100n+d_ls+0.3*d_lz} {vdd} {28*slot+101n+d_ls+0.3*d_lz} 0 {28*slot+400n+d_ls+0.3*d_lz} 0 {28*slot+401n+d_ls+0.3*d_lz} {vdd})
rdrv drvd drv_en 1k

xdut avdd 0 vin sw gp req drv_en soft zc vl ibpg hs ls zen idle sd vin_sense sw_sense pulse_gen
xzcd avdd 0 sw 0 zen soft ibzc zc vl ls avdd gn zcd

* The kit header sets MC_MM_SWITCH to 1 in mismatch samples, which run
* only the clean pulse.
.csparam mismatch_run = {MC_MM_SWITCH}

.tran 0.2n 1200n
.control
set num_threads=1
save v(req) v(hs) v(ls) v(idle) v(zc) v(avdd) i(vout) v(xdut.trip) v(xdut.ls_i) v(xdut.blank_done)
run
let vh = v(avdd)[0] / 2
let il = i(vout)

* on-time and the charge it delivers, on the first, clean pulse
meas tran t_on when v(hs)=$&vh rise=1
meas tran t_off when v(hs)=$&vh fall=1
meas tran qp integ il from=$&t_on to=$&t_off
meas tran ipk max il
let ton_ns = (t_off - t_on) * 1e9
let qp_nc = qp * 1e9
let ipeak_ma = ipk * 1e3

* pulses counted from the HS and LS edges
let n = length(v(hs))
let hs_level = v(hs) gt vh
let ls_level = v(ls) gt vh
let hs_pulses = mean(hs_level[1,n-1] gt hs_level[0,n-2]) * (n - 1)
let ls_pulses = mean(ls_level[1,n-1] gt ls_level[0,n-2]) * (n - 1)

* coil current where LS ends
meas tran t_lsend when v(ls)=$&vh fall=1
meas tran il_end find il at=$&t_lsend
meas tran zc_at_end find v(zc) at=$&t_lsend
let ls_end_ma = il_end * 1e3

echo "qp_nc = $&qp_nc"
echo "ton_ns = $&ton_ns"
echo "ipeak_ma = $&ipeak_ma"
echo "hs_pulses = $&hs_pulses"
echo "ls_pulses = $&ls_pulses"
echo "ls_end_ma = $&ls_end_ma"
echo "zc_at_ls_end_v = $&zc_at_end"

* case timing from the clean pulse
meas tran t_req when v(req)=$&vh rise=1
meas tran t_ls when v(xdut.ls_i)=$&vh rise=1
meas tran t_bl when v(xdut.blank_done)=$&vh rise=1
meas tran t_lz when v(xdut.ls_i)=$&vh fall=1
let d_ls = t_ls - t_req
let d_zc = t_lz - t_req
let d_bl = t_bl - t_ls
let blank_ns = d_bl * 1e9
echo "blank_ns = $&blank_ns"
let slot = 1.5u
let ncase = 29
let tstop = ncase * slot
set slot = "$&slot"
set dls = "$&d_ls"
set dzc = "$&d_zc"
set dbl = "$&d_bl"
set tstop = "$&tstop"

* skip the case record in mismatch samples
if mismatch_run > 0.5
  echo "mismatch sample: clean pulse only"
else
  * case record, one slot a case
  * The step ceiling is 0.5 ns: TRIP is high for about 1 ns, and with a
  * 1 ns ceiling whole trips fell between time points (and once the HS latch
  * flipped inside one step with its inputs at rest). At 0.5 ns every case
  * still ended as the cycle logic says, with no low side unarmed, at all
  * three corners (signoff sim of the schematic: 45 HS pulses, 30 trips and
  * 30 LS pulses at each).
  echo "case record: LS $dls s, end of LS $dzc s and blanking $dbl s after REQ"
  alterparam slot = $slot
  alterparam d_ls = $dls
  alterparam d_zc = $dzc
  alterparam d_bl = $dbl
  reset
  save v(req) v(hs) v(ls) v(idle) v(drv_en) v(avdd) i(vout) v(xdut.trip)
  tran 0.2n $tstop 0 0.5n
  let slot = $slot
  let vh = v(avdd)[0] / 2
  let n = length(time)
  let m = n - 1
  let tt = time[1,m]
  let complete = time[m] ge 0.999 * $tstop

  * rising edges on the time points, TRIP only while HS is high
  let hs_level = v(hs) gt vh
  let ls_level = v(ls) gt vh
  let trip_level = v(xdut.trip) gt vh
  let idle_level = v(idle) gt vh
  let hs_rise = hs_level[1,m] gt hs_level[0,m-1]
  let ls_rise = ls_level[1,m] gt ls_level[0,m-1]
  let trip_rise = (trip_level[1,m] gt trip_level[0,m-1]) * hs_level[0,m-1]
  let idle_rise = idle_level[1,m] gt idle_level[0,m-1]

  * coil current where an LS ends in IDLE with DRV_EN high (ZC, or ZC
  * still high when the blanking ends)
  let drv_level = v(drv_en) gt vh
  let ls_fall = ls_level[0,m-1] gt ls_level[1,m]
  let il_ls_end = i(vout)[1,m] * ls_fall * idle_level[1,m] * drv_level[1,m]
  let ls_idle_end_max_ma = vecmax(il_ls_end) * 1e3
  let il_min_ma = vecmin(i(vout)) * 1e3

  * every LS rise needs a trip since the last HS rise
  let nls = floor(mean(ls_rise) * m + 0.5)
  let ls_unarmed = 0
  let ls_checked = 0
  let t_last = -1
  let k = 0
  while k < nls
    unlet t_ls trips
    let t_ls = vecmin(tt + (ls_rise eq 0) + (tt le t_last))
    let hs_before = floor(mean(hs_rise * (tt lt t_ls)) * m + 0.5)
    let t_hs = vecmax(tt * hs_rise * (tt lt t_ls))
    let trips = floor(mean(trip_rise * (tt gt t_hs) * (tt le t_ls)) * m + 0.5) * (hs_before gt 0)
    if trips < 1
      let ls_unarmed = ls_unarmed + 1
      echo "LS at $&t_ls s without a trip since the last HS rise"
    end
    let ls_checked = ls_checked + (trips ge 0)
    let t_last = t_ls
    let k = k + 1
  end

  * counts in each case against the intended ones (9 leaves IDLE open)
  compose want_hs values 1 1 1 1 1 1 1 1 4 1 1 1 2 2 2 2 2 2 2 2 2 2 2 2 2 1 1 1 1
  compose want_trips values 1 1 1 1 0 0 0 1 0 1 1 1 2 2 2 2 1 1 1 2 2 2 1 1 1 0 1 0 1
  compose want_ls values 1 1 1 1 0 0 0 1 0 1 1 1 2 2 2 2 1 1 1 2 2 2 1 1 1 0 1 0 1
  compose want_idle values 1 1 1 1 1 1 1 1 4 1 1 1 1 1 1 1 1 1 1 9 9 2 9 9 9 1 1 1 1
  let cases_unexpected = 0
  let cases_checked = 0
  let c = 0
  foreach name clean idle_runt1 idle_runt2 idle_runt5 idle_runt1_soft idle_runt2_soft idle_runt5_soft hs_edges hs_dips_soft blank_runt1 blank_runt2 blank_runt5 blank_hold ls_runt1 ls_runt2 ls_runt5 ls_runt1_soft ls_runt2_soft ls_runt5_soft zc_early zc_at zc_late zc_runt1_soft zc_runt2_soft zc_runt5_soft soft_end soft_full drv_off_hs drv_off_ls
    unlet n_hs n_trip n_ls n_idle off
    let in_case = (tt ge c * slot) * (tt lt (c + 1) * slot)
    let n_hs = floor(mean(hs_rise * in_case) * m + 0.5)
    let n_trip = floor(mean(trip_rise * in_case) * m + 0.5)
    let n_ls = floor(mean(ls_rise * in_case) * m + 0.5)
    let n_idle = floor(mean(idle_rise * in_case) * m + 0.5)
    let off = (n_hs ne want_hs[c]) + (n_trip ne want_trips[c]) + (n_ls ne want_ls[c])
    let off = off + (n_idle ne want_idle[c]) * (want_idle[c] ne 9)
    let cases_unexpected = cases_unexpected + (off gt 0)
    let cases_checked = cases_checked + (off ge 0)
    echo "case $&c $name: HS $&n_hs, trips $&n_trip, LS $&n_ls, IDLE $&n_idle"
    let c = c + 1
  end

  * totals, only from a whole record with every count made
  let hs_total = floor(mean(hs_rise) * m + 0.5)
  let trips_total = floor(mean(trip_rise) * m + 0.5)
  if complete & (ls_checked eq nls) & (cases_checked eq 29)
    echo "hs_total = $&hs_total"
    echo "trips_total = $&trips_total"
    echo "ls_total = $&nls"
    echo "ls_idle_end_max_ma = $&ls_idle_end_max_ma"
    echo "il_min_ma = $&il_min_ma"
    echo "cases_unexpected = $&cases_unexpected"
    echo "ls_unarmed = $&ls_unarmed"
  else
    echo "case record incomplete: no counts"
  end
end
.endc
.end
