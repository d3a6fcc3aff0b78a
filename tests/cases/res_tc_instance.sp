* res_tc_instance: a plain resistor with the res_xhigh_po body's tc1 and tc2 on its instance line, at three temperatures
.include params.spice
.options tnom={tnom}
r1 a 0 1e4 tc1={tc1} tc2={tc2}
v1 a 0 dc 0.1

.control
set num_threads=1
foreach temp_c -40 27 100
  set temp = $temp_c
  op
  let r_ratio = 0.1 / (-i(v1)) / 1e4
  echo "r_ratio_at_$temp_c = $&r_ratio"
end
quit
.endc
.end
