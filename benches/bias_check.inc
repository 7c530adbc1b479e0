* include inside .control after the bench has set id_m1 from op or meas
* an Error: line voids the run, which keeps a dead bias from passing the ratio rows
let id_ma = id_m1 * 1000
echo "id_m1_ma = $&id_ma"
if id_m1 < 1e-3
  echo Error: M1 drain current is below 1 mA
end
if id_m1 > 10e-3
  echo Error: M1 drain current is above 10 mA
end
