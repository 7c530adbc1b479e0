source tcl/setup.tcl

set pairs [measure::read_print [run_file noise_terms.txt]]
set inoise [dict get $pairs inoise_spectrum]
set onoise [dict get $pairs onoise_spectrum]
puts "nf_hg_db = [format %.4f [measure::nf_db $inoise 50]]"
set low [measure::read_print [run_file noise_lg.txt]]
puts "nf_lg_db = [format %.4f [measure::nf_db [dict get $low inoise_spectrum] 50]]"

# noise factor by group, the source being 1
# the extracted core renames its devices, so there they fall into other
set groups {
    m1 {\.xcore\.xm1\[}
    cascode {\.xcore\.xm2\.}
    lg {\.xlg\.}
    ls {\.xls\.}
    load {\.xld\.|\.xcore\.xr4\.}
    bias {\.xbias\.|\.xcore\.xm3|\.xcore\.xr[123]\.}
    gain_switch {\.xcore\.xm4\.|\.xcore\.xr[569]\.|\.xcore\.xr10}
    power_down {\.xcore\.xm[5-8]\.}
    attenuator {\.xcore\.xm(9|10)\.|\.xcore\.xr11\.}
    output {\.xcore\.xr7\.}
    mixer {\.xmix\.}
    supply {\.xwire\.|\.xreturn\.|\.xcore\.xr8\.}
    mode_drive {^onoise_rlg$}
}
set sums [measure::noise_groups [measure::noise_totals $pairs] $groups]
dict for {group term} [measure::noise_factor_terms $sums $onoise $inoise 50] {
    puts "nf_term_$group = [format %.4f $term]"
}
