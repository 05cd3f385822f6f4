# magic's antenna check on the drawn pair, flattened so that every net is seen whole; the
# violations are printed only in debug mode
drc off
set gds [file normalize build/gds/nqc_divider_pair.gds]
file mkdir build/antenna
cd build/antenna
if {![file readable $gds]} {
    puts "antenna: no gds at $gds"
    quit -noprompt
}
gds read $gds
if {[cellname list exists nqc_divider_pair] eq 0} {
    puts "antenna: $gds holds no nqc_divider_pair"
    quit -noprompt
}
load nqc_divider_pair
flatten flat
load flat
select top cell
extract do local
extract no all
extract all
antennacheck debug
antennacheck
quit -noprompt
