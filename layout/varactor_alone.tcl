# the kit's own varactor, with its generator's defaults, alone in an empty cell under magic's
# full rules; every error is printed as "drc: RULE at N places"
file mkdir build/varactor_alone
cd build/varactor_alone
load varactor_alone -silent
box 0 0 0 0
sky130::sky130_fd_pr__cap_var_lvt_draw [sky130::sky130_fd_pr__cap_var_lvt_defaults]
drc style drc(full)
drc on
select top cell
drc check
drc catchup
foreach {rule places} [drc listall why] {
    puts "drc: $rule at [llength $places] places"
}
puts "drc: done"
quit -noprompt
