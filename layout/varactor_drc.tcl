# Magic's full rules on lone cap_var_lvt cells from the kit's generator, one per option set.
# Prints one line per set with its licon.16 count and any other rule that fired.
drc style drc(full)
set cases {
  {w 7.5 l 0.5 nf 4 guard 0}
  {w 7.5 l 0.5 nf 4 guard 1}
  {w 7.5 l 0.5 nf 1 guard 1}
  {w 7.5 l 0.5 nf 4 guard 1 topc 0 botc 0}
  {w 7.5 l 0.5 nf 4 guard 1 viagate 0}
  {w 7.5 l 0.5 nf 4 guard 1 poverlap 1}
  {w 7.5 l 0.5 nf 4 guard 1 doverlap 0}
  {w 7.5 l 0.5 nf 4 guard 1 diffcov 50 polycov 50}
  {w 7.5 l 0.5 nf 4 guard 1 full_metal 0}
  {w 1.0 l 0.18 nf 1 guard 1}
}

foreach options $cases {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_var_lvt {*}$options]
    load $cell
    select top cell
    drc check
    drc catchup
    set marks 0
    set other {}
    foreach {why boxes} [drc listall why] {
        if {[string match "*licon.16*" $why]} {
            set marks [llength $boxes]
        } else {
            lappend other "$why [llength $boxes]"
        }
    }
    puts "varactor {$options} licon.16 $marks other {[join $other {; }]}"
}
quit -noprompt
