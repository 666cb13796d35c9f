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
let over0 = v(xcore.g0) - (v(xcore.s0) + v(tout) - abs(v(xcore.s0) - v(tout))) / 2
let over3 = v(xcore.g3) - (v(xcore.s3) + v(tout) - abs(v(xcore.s3) - v(tout))) / 2
let over4 = v(xcore.g4) - (v(xcore.s4) + v(tout) - abs(v(xcore.s4) - v(tout))) / 2
let over6 = v(xcore.g6) - (v(xcore.s6) + v(tout) - abs(v(xcore.s6) - v(tout))) / 2
let over7 = v(xcore.g7) - (v(xcore.s7) + v(tout) - abs(v(xcore.s7) - v(tout))) / 2

* The gap is taken at 0.4 V, about the switch's threshold, and again at 0.25 V, further
* down the old switch's subthreshold tail. TOUT alone as the reference follows at 0.4 V
* for comparison.
let gap = vector(3)
let failed_measurements = 0
let pass = 0
foreach kind over0.4 over0.25 tout0.4
  if pass < 2
    let old_a = over3
    let new_a = over4
    let old_b = over4
    let new_b = over3
    let new_c = over7
    let old_d = over7
    let new_d = over0
    let old_e = over0
    let new_f = over6
  else
    let old_a = v(xcore.g3) - v(tout)
    let new_a = v(xcore.g4) - v(tout)
    let old_b = new_a
    let new_b = old_a
    let new_c = v(xcore.g7) - v(tout)
    let old_d = new_c
    let new_d = v(xcore.g0) - v(tout)
    let old_e = new_d
    let new_f = v(xcore.g6) - v(tout)
  end
  let old_c = old_a
  let new_e = new_c
  let old_f = new_c
  let level = 0.4
  if pass = 1
    let level = 0.25
  end
  let times = vector(12) - 1
  let index = 0
  foreach step a b c d e f
    let t_off = -1
    let t_on = -1
    let start = 19n + 20n * index
    meas tran t_off when old_$step=$&level fall=1 td=$&start
    meas tran t_on when new_$step=$&level rise=1 td=$&start
    let times[2 * index] = t_off
    let times[2 * index + 1] = t_on
    let index = index + 1
  end
  let gaps = vector(6)
  let index = 0
  while index < 6
    if times[2 * index] < 0
      let failed_measurements = failed_measurements + 1
    end
    if times[2 * index + 1] < 0
      let failed_measurements = failed_measurements + 1
    end
    let gaps[index] = (times[2 * index + 1] - times[2 * index]) * 1e9
    let index = index + 1
  end
  let gap[pass] = vecmin(gaps)
  if pass = 0
    let bbm_3to4_ns = gaps[0]
    let bbm_4to3_ns = gaps[1]
    let bbm_3to7_ns = gaps[2]
    let bbm_7to0_ns = gaps[3]
    let bbm_0to7_ns = gaps[4]
    let bbm_7to6_ns = gaps[5]
  end
  let pass = pass + 1
end
let bbm_gap_min_ns = gap[0]
let bbm_gap_at_025_min_ns = gap[1]
let bbm_gap_tout_min_ns = gap[2]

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
if failed_measurements = 0
  print bbm_gap_at_025_min_ns bbm_gap_tout_min_ns bbm_gap_min_ns
end
.endc
.end
