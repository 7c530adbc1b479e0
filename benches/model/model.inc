.param mode=0 emf_tone=20m

* ac 2 behind 50 ohm is 1 V incident at the port; the two tones sit in
* series and add nothing to the ac analysis
vport port 0 dc 0 ac 2
btone tones port v={emf_tone} * (sin(2*pi*2.43e9*time) + sin(2*pi*2.45e9*time))
rport tones rfin 50 noisy=0
nlna rfin out lg 0 amethyst_gate_fit
vlg lg 0 {mode*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise

foreach level 0 1
  if $level = 0
    set name = hg
    alterparam emf_tone=20m
  else
    set name = lg
    alterparam emf_tone=63.25m
  end
  alterparam mode=$level
  reset

  ac lin 1 2.44g 2.44g
  let gain = db(v(out))
  echo "model_gain_$name = $&gain"

  noise v(out) vport lin 1 2.44g 2.44g 1
  print inoise_spectrum > model_noise_{$name}.txt

  * tones 20 MHz apart, read over 100 ns after 10 ns of settling
  tran 2p 110n 0 2p
  let vsource = v(tones) - v(port)
  wrdata twotone_{$name}.txt v(out) vsource
end
.endc
