* feltap7_string tap error against the end-point line, operating point of the string alone

* references through the benches' 10 ohm
vrefh_source vrefh_drive 0 {vrefh}
rrefh vrefh_drive vrefh 10
vrefl_source vrefl_drive 0 {vrefl}
rrefl vrefl_drive vrefl 10

xstring vrefh vrefl t127 t126 t125 t124 t123 t122 t121 t120 t119 t118 t117 t116 t115 t114 t113 t112
+ t111 t110 t109 t108 t107 t106 t105 t104 t103 t102 t101 t100 t99 t98 t97 t96
+ t95 t94 t93 t92 t91 t90 t89 t88 t87 t86 t85 t84 t83 t82 t81 t80
+ t79 t78 t77 t76 t75 t74 t73 t72 t71 t70 t69 t68 t67 t66 t65 t64
+ t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48
+ t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32
+ t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 0 feltap7_string

.control
set num_threads=1
op

* line through the string's own ends, tap 0 being VREFL
let step = (v(vrefh) - v(vrefl)) / 128
let worst = 0
let k = 1
while k < 128
  let error = abs(v(t{$&k}) - v(vrefl) - k * step) / step
  if error > worst
    let worst = error
  end
  let k = k + 1
end

let tap_error_max_lsb = worst
let vrefh_current_ua = -i(vrefh_source) * 1e6
print tap_error_max_lsb vrefh_current_ua
.endc
.end
