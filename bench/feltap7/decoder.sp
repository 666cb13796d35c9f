* feltap7 segment changes: break-before-make of the segment switches
.include ip/feltap7_string.sp

vdd vdd 0 {vdd}
vrefh_source vrefh_drive 0 {vrefh}
rrefh vrefh_drive ref_high 10
vrefl_source vrefl_drive 0 {vrefl}
rrefl vrefl_drive ref_low 10

* every tap on the 7-bit string, so each segment output sits at its own level
xstring ref_high ref_low
+ t127 t126 t125 t124 t123 t122 t121 t120 t119 t118 t117 t116 t115 t114 t113 t112
+ t111 t110 t109 t108 t107 t106 t105 t104 t103 t102 t101 t100 t99 t98 t97 t96
+ t95 t94 t93 t92 t91 t90 t89 t88 t87 t86 t85 t84 t83 t82 t81 t80
+ t79 t78 t77 t76 t75 t74 t73 t72 t71 t70 t69 t68 t67 t66 t65 t64
+ t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48
+ t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32
+ t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 0 feltap7_string

xcore vdd 0 d6 d5 d4 d3 d2 d1 d0 tout
+ ref_low t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 feltap7_core

* TOUT carries the buffer's input, about 100 fF here
cinput tout 0 100f

* D3..D0 stay at 5, so segment k selects tap 16 k + 5. D6..D4 step every 20 ns through
* 3, 4, 3, 7, 0, 7, 6: all three bits at 3->4, 4->3, 7->0 and 0->7, one bit at 3->7 and 7->6.
* Edges of 100 ps, the three bits together, from 1 kohm like the macro's pins.
vd6 d6_drive 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd})
vd5 d5_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd})
vd4 d4_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
vd3 d3_drive 0 0
vd2 d2_drive 0 {vdd}
vd1 d1_drive 0 0
vd0 d0_drive 0 {vdd}
rcode6 d6_drive d6 1k
rcode5 d5_drive d5 1k
rcode4 d4_drive d4 1k
rcode3 d3_drive d3 1k
rcode2 d2_drive d2 1k
rcode1 d1_drive d1 1k
rcode0 d0_drive d0 1k

.control
set num_threads=1
save tout t5 t53 t69 t101 t117 xcore.g0 xcore.g3 xcore.g4 xcore.g6 xcore.g7 xcore.s0 xcore.s3 xcore.s4 xcore.s6 xcore.s7
tran 10p 140n

* A pass switch conducts from its gate's rise above the lower of its two terminals, so
* each gate is taken against min(S, TOUT) of its own switch: at a step down the new
* segment's S lies below TOUT and its switch turns on before its gate clears TOUT.
let on0 = v(xcore.g0) - (v(xcore.s0) + v(tout) - abs(v(xcore.s0) - v(tout))) / 2
let on3 = v(xcore.g3) - (v(xcore.s3) + v(tout) - abs(v(xcore.s3) - v(tout))) / 2
let on4 = v(xcore.g4) - (v(xcore.s4) + v(tout) - abs(v(xcore.s4) - v(tout))) / 2
let on6 = v(xcore.g6) - (v(xcore.s6) + v(tout) - abs(v(xcore.s6) - v(tout))) / 2
let on7 = v(xcore.g7) - (v(xcore.s7) + v(tout) - abs(v(xcore.s7) - v(tout))) / 2
let above0 = v(xcore.g0) - v(tout)
let above3 = v(xcore.g3) - v(tout)
let above4 = v(xcore.g4) - v(tout)
let above6 = v(xcore.g6) - v(tout)
let above7 = v(xcore.g7) - v(tout)

* a failed meas keeps no value, so every time starts at -1 and is checked below
let off_a = -1
let on_a = -1
let off_b = -1
let on_b = -1
let off_c = -1
let on_c = -1
let off_d = -1
let on_d = -1
let off_e = -1
let on_e = -1
let off_f = -1
let on_f = -1
meas tran off_a when on3=0.4 fall=1 td=19n
meas tran on_a when on4=0.4 rise=1 td=19n
meas tran off_b when on4=0.4 fall=1 td=39n
meas tran on_b when on3=0.4 rise=1 td=39n
meas tran off_c when on3=0.4 fall=1 td=59n
meas tran on_c when on7=0.4 rise=1 td=59n
meas tran off_d when on7=0.4 fall=1 td=79n
meas tran on_d when on0=0.4 rise=1 td=79n
meas tran off_e when on0=0.4 fall=1 td=99n
meas tran on_e when on7=0.4 rise=1 td=99n
meas tran off_f when on7=0.4 fall=1 td=119n
meas tran on_f when on6=0.4 rise=1 td=119n

let tout_off_a = -1
let tout_on_a = -1
let tout_off_b = -1
let tout_on_b = -1
let tout_off_c = -1
let tout_on_c = -1
let tout_off_d = -1
let tout_on_d = -1
let tout_off_e = -1
let tout_on_e = -1
let tout_off_f = -1
let tout_on_f = -1
meas tran tout_off_a when above3=0.4 fall=1 td=19n
meas tran tout_on_a when above4=0.4 rise=1 td=19n
meas tran tout_off_b when above4=0.4 fall=1 td=39n
meas tran tout_on_b when above3=0.4 rise=1 td=39n
meas tran tout_off_c when above3=0.4 fall=1 td=59n
meas tran tout_on_c when above7=0.4 rise=1 td=59n
meas tran tout_off_d when above7=0.4 fall=1 td=79n
meas tran tout_on_d when above0=0.4 rise=1 td=79n
meas tran tout_off_e when above0=0.4 fall=1 td=99n
meas tran tout_on_e when above7=0.4 rise=1 td=99n
meas tran tout_off_f when above7=0.4 fall=1 td=119n
meas tran tout_on_f when above6=0.4 rise=1 td=119n

let times = vector(24)
let times[0] = off_a
let times[1] = on_a
let times[2] = off_b
let times[3] = on_b
let times[4] = off_c
let times[5] = on_c
let times[6] = off_d
let times[7] = on_d
let times[8] = off_e
let times[9] = on_e
let times[10] = off_f
let times[11] = on_f
let times[12] = tout_off_a
let times[13] = tout_on_a
let times[14] = tout_off_b
let times[15] = tout_on_b
let times[16] = tout_off_c
let times[17] = tout_on_c
let times[18] = tout_off_d
let times[19] = tout_on_d
let times[20] = tout_off_e
let times[21] = tout_on_e
let times[22] = tout_off_f
let times[23] = tout_on_f
let failed_measurements = 0
let index = 0
while index < 24
  if times[index] < 0
    let failed_measurements = failed_measurements + 1
  end
  let index = index + 1
end

let bbm_3to4_ns = (on_a - off_a) * 1e9
let bbm_4to3_ns = (on_b - off_b) * 1e9
let bbm_3to7_ns = (on_c - off_c) * 1e9
let bbm_7to0_ns = (on_d - off_d) * 1e9
let bbm_0to7_ns = (on_e - off_e) * 1e9
let bbm_7to6_ns = (on_f - off_f) * 1e9
let bbm_tout_3to4_ns = (tout_on_a - tout_off_a) * 1e9
let bbm_tout_4to3_ns = (tout_on_b - tout_off_b) * 1e9
let bbm_tout_3to7_ns = (tout_on_c - tout_off_c) * 1e9
let bbm_tout_7to0_ns = (tout_on_d - tout_off_d) * 1e9
let bbm_tout_0to7_ns = (tout_on_e - tout_off_e) * 1e9
let bbm_tout_7to6_ns = (tout_on_f - tout_off_f) * 1e9
let bbm_gap_min_ns = min(bbm_3to4_ns, min(bbm_4to3_ns, min(bbm_3to7_ns, min(bbm_7to0_ns, min(bbm_0to7_ns, bbm_7to6_ns)))))
let bbm_gap_tout_min_ns = min(bbm_tout_3to4_ns, min(bbm_tout_4to3_ns, min(bbm_tout_3to7_ns, min(bbm_tout_7to0_ns, min(bbm_tout_0to7_ns, bbm_tout_7to6_ns)))))

* TOUT at the end of each step against the tap it should have chosen, in LSB of the string
meas tran tout_at_3 find v(tout) at=19.9n
meas tran tout_at_4 find v(tout) at=39.9n
meas tran tout_at_7 find v(tout) at=79.9n
meas tran tout_at_0 find v(tout) at=99.9n
meas tran tout_at_6 find v(tout) at=139.9n
meas tran tap_53 find v(t53) at=19.9n
meas tran tap_69 find v(t69) at=39.9n
meas tran tap_117 find v(t117) at=79.9n
meas tran tap_5 find v(t5) at=99.9n
meas tran tap_101 find v(t101) at=139.9n
let lsb = (tap_117 - tap_5) / 112
let segment_error_max_lsb = max(abs(tout_at_3 - tap_53), max(abs(tout_at_4 - tap_69), max(abs(tout_at_7 - tap_117), max(abs(tout_at_0 - tap_5), abs(tout_at_6 - tap_101))))) / lsb

print failed_measurements segment_error_max_lsb
print bbm_3to4_ns bbm_4to3_ns bbm_3to7_ns bbm_7to0_ns bbm_0to7_ns bbm_7to6_ns
print bbm_tout_3to4_ns bbm_tout_4to3_ns bbm_tout_3to7_ns bbm_tout_7to0_ns bbm_tout_0to7_ns bbm_tout_7to6_ns bbm_gap_tout_min_ns
if failed_measurements = 0
  print bbm_gap_min_ns
end
.endc
.end
