* include inside .control after the bench has set id_m1 from op or meas, once
* for every operating point in every mode
* a point after the first sets point (set point = _lg) to name its figure
* an Error: line voids the run, which keeps a dead or runaway bias from passing
if $?point = 0
  set point = ""
end
let id_ma = id_m1 * 1000
echo "id_m1{$point}_ma = $&id_ma"
if id_m1 < 1e-3
  echo Error: M1 drain current is below 1 mA (id_m1{$point})
end
if id_m1 > 10e-3
  echo Error: M1 drain current is above 10 mA (id_m1{$point})
end
unset point
