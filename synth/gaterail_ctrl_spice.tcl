# Yosys script: writes the mapped controller (the Verilog that
# synth/gaterail_ctrl.tcl writes) as the SPICE subcircuit gaterail_ctrl that
# the macro benches include, with Yosys's write_spice.
# Run from the project root as `yosys -c synth/gaterail_ctrl_spice.tcl` (the
# Makefile does); needs PDK_ROOT.
#
# Why the black boxes: write_spice writes a cell's connections in the order of
# the ports of the module that the cell instantiates. The Liberty's cells have
# their pins in Liberty order and no supplies, but the kit's SPICE cells
# (sg13g2_stdcell.spice) take their pins in the order of their .subckt lines,
# with VDD VSS among them. So this script reads those .subckt lines and
# declares each cell as a Verilog black box with the same port order
# (gaterail_ctrl_cells.v beside the output, read with read_verilog -lib); the
# direction of each signal pin comes from the Liberty. It then splits the
# vector ports into bits (trim[2] -> trim2), adds the supply ports VDD VSS,
# joins them to every cell and writes the netlist. write_spice writes its top
# module without .SUBCKT, so an empty wrapper module is the top.
#
# Checks; each failure stops the script with a message and writes no netlist:
#   - a cell the kit's SPICE file does not define (a selection of the cells
#     whose type is no black box), or a pin the cell does not have
#     (hierarchy -check, which stops Yosys with its own message);
#   - a used cell whose SPICE pins are not its Liberty pins plus VDD VSS;
#   - an undriven net or a net with two drivers (Yosys's check after the
#     supplies are joined; its report is read, and a report without its
#     summary line is an error too);
#   - in the written netlist, read back line by line (any line it does not
#     know is an error too):
#       * a V element: write_spice joins two names of one net, such as two
#         ports joined by an assign or a port driven by a constant, with a
#         0 V source (synth/gaterail_ctrl.tcl's insbuf and hilomap avoid this);
#       * a constant as a node: a signal pin on VDD or VSS (write_spice's
#         names for 1 and 0; synth/gaterail_ctrl.tcl's hilomap makes
#         constants tie cells);
#       * an open input pin: a cell input on one of write_spice's
#         not-connected nodes (_NC...), which is also where an undefined
#         constant (x) ends up; an open output (such as Q_N) is allowed;
#       * subcircuit ports other than CTRL_PORTS followed by VDD VSS.
# Yosys's check does not report a cell input that is absent from the cell's
# connections (tried with Yosys 0.69), hence the check on _NC nodes.
#
#   env CTRL_PORTS  the subcircuit's signal ports in order (required; the
#                   Makefile passes its CTRL_PORTS)
#   env IN_V        mapped netlist (default build/ctrl/gaterail_ctrl_syn.v)
#   env OUT_SP      output (default build/ctrl/gaterail_ctrl.sp)
#   env CELL_SPICE  the kit's cell netlist (default: sg13g2_stdcell.spice)
#   env SYN_LIB     Liberty for the pin directions (default: typical, 1.2 V, 25 C)

set top gaterail_ctrl
set supplies {VDD VSS}

proc fail {msg} {
    error "gaterail_ctrl_spice: $msg"
}

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set (the kit is \$PDK_ROOT/ihp-sg13g2)"
}
if {![info exists ::env(CTRL_PORTS)] || [llength $::env(CTRL_PORTS)] == 0} {
    fail "CTRL_PORTS is not set (the subcircuit's signal ports in order)"
}
set want_ports [concat $::env(CTRL_PORTS) $supplies]
set cells_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set cell_spice $cells_dir/spice/sg13g2_stdcell.spice
if {[info exists ::env(CELL_SPICE)]} { set cell_spice $::env(CELL_SPICE) }
set lib $cells_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(SYN_LIB)]} { set lib $::env(SYN_LIB) }
set in_v build/ctrl/gaterail_ctrl_syn.v
if {[info exists ::env(IN_V)]} { set in_v $::env(IN_V) }
set out_sp build/ctrl/gaterail_ctrl.sp
if {[info exists ::env(OUT_SP)]} { set out_sp $::env(OUT_SP) }
set out_dir [file dirname $out_sp]
set cells_v $out_dir/gaterail_ctrl_cells.v
set tmp $out_sp.tmp
file mkdir $out_dir
foreach f [list $cell_spice $lib $in_v] {
    if {![file readable $f]} { fail "cannot read $f" }
}

proc read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Runs a Yosys command quietly and returns its output lines.
proc yosys_lines {args} {
    global tmp
    yosys tee -q -o $tmp.list {*}$args
    set lines [split [string trim [read_text $tmp.list]] "\n"]
    file delete $tmp.list
    return $lines
}

# ---- The kit's SPICE pin order: {cell {pins}} from the .subckt lines.
set spice_pins [dict create]
set lines {}
foreach raw [split [read_text $cell_spice] "\n"] {
    if {[string match "+*" $raw] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $raw 1 end]"
    } else {
        lappend lines $raw
    }
}
foreach line $lines {
    if {![regexp -nocase {^\s*\.subckt\s} $line]} { continue }
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 2} { fail "$cell_spice: .subckt line without a name: $line" }
    set name [lindex $words 1]
    if {[dict exists $spice_pins $name]} { fail "$cell_spice: cell $name is defined twice" }
    set pins {}
    foreach w [lrange $words 2 end] {
        if {[string first = $w] < 0} { lappend pins $w }
    }
    dict set spice_pins $name $pins
}
if {[dict size $spice_pins] == 0} {
    fail "$cell_spice: no .subckt found; is this a SPICE cell library?"
}

# ---- Pin directions from the Liberty: {cell/pin direction}.
yosys read_liberty -lib $lib
set lib_dir [dict create]
foreach {sel d} {i input o output} {
    foreach item [yosys_lines select -list =A:blackbox/$sel:*] {
        if {[string first / $item] < 0} { continue }
        if {[dict exists $lib_dir $item]} {
            dict set lib_dir $item inout
        } else {
            dict set lib_dir $item $d
        }
    }
}
if {[dict size $lib_dir] == 0} { fail "$lib: no cell pins read" }
yosys design -reset

# ---- The black boxes, in the kit's SPICE pin order.
set f [open $cells_v w]
puts $f "// GENERATED by synth/gaterail_ctrl_spice.tcl from $cell_spice"
puts $f "// (pin order) and $lib (directions); do not edit."
dict for {cell pins} $spice_pins {
    set decl {}
    foreach p $pins {
        set d input
        if {[dict exists $lib_dir $cell/$p]} { set d [dict get $lib_dir $cell/$p] }
        lappend decl "$d $p;"
    }
    puts $f "(* blackbox *) module ${cell}([join $pins {, }]); [join $decl { }] endmodule"
}
close $f
yosys read_verilog -lib $cells_v

# ---- The mapped netlist.
yosys read_verilog $in_v
# Cells whose type is none of the black boxes, named before hierarchy -check
# would stop on the first of them.
set unknown [lsearch -all -inline -not \
    [yosys_lines select -list $top/c:* =A:blackbox %C %d] {}]
if {[llength $unknown] > 0} {
    fail "$in_v: cells of a type that the kit's SPICE file ($cell_spice) does not define: [join $unknown { }]"
}
# A pin the cell does not have: Yosys's own message, and the script stops.
yosys hierarchy -check -purge_lib -top $top
set used {}
foreach item [yosys_lines select -list =A:blackbox] {
    if {[string first / $item] < 0 && $item ne ""} { lappend used $item }
}
foreach cell $used {
    set lib_pins {}
    dict for {key d} $lib_dir {
        if {[string match $cell/* $key]} { lappend lib_pins [string range $key [string length $cell/] end] }
    }
    set spice_signal {}
    foreach p [dict get $spice_pins $cell] {
        if {$p ni $supplies} { lappend spice_signal $p }
    }
    foreach s $supplies {
        if {$s ni [dict get $spice_pins $cell]} { fail "$cell_spice: cell $cell has no supply pin $s" }
    }
    if {[lsort $lib_pins] ne [lsort $spice_signal]} {
        fail "cell $cell: SPICE pins {$spice_signal} are not the Liberty's {[lsort $lib_pins]} plus $supplies"
    }
}

foreach s $supplies {
    set have [yosys_lines select -list $top/w:$s]
    if {[llength [lsearch -all -inline -not $have {}]] > 0} {
        fail "$in_v: $top already has a net named $s"
    }
}
yosys splitnets -ports -format ""
foreach s $supplies { yosys add -input $s 1 $top }
yosys cd $top
foreach item [yosys_lines select -list c:*] {
    set c [string range $item [string length $top/] end]
    foreach s $supplies { yosys connect -port $c $s $s }
}
yosys cd
set report [yosys_lines check]
set problems [lsearch -all -inline -regexp $report {^Found and reported [0-9]+ problems}]
if {[llength $problems] != 1} { fail "no summary line in Yosys's check report" }
if {![regexp {^Found and reported 0 problems} [lindex $problems 0]]} {
    fail "$in_v: Yosys's check: [join [lsearch -all -inline $report Warning:*] {; }]"
}

set wrapper ${top}_spice_top
yosys add -mod $wrapper
yosys write_spice -pos [lindex $supplies 0] -neg [lindex $supplies 1] -top $wrapper $tmp

# ---- The written netlist, read back.
proc check_output {path} {
    global top want_ports supplies spice_pins lib_dir
    set subckt 0
    set ends 0
    set count [dict create]
    set num 0
    foreach line [split [read_text $path] "\n"] {
        incr num
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match "\\**" [lindex $words 0]]} { continue }
        set first [lindex $words 0]
        set where "line $num: $line"
        switch -regexp -- [string tolower $first] {
            {^\.subckt$} {
                if {$subckt} { fail "a second .SUBCKT ($where)" }
                set subckt 1
                if {[lindex $words 1] ne $top} { fail "subcircuit is not $top ($where)" }
                set ports [lrange $words 2 end]
                if {$ports ne $want_ports} {
                    fail "ports {$ports} are not CTRL_PORTS plus supplies {$want_ports}"
                }
            }
            {^\.ends$} {
                if {!$subckt || $ends} { fail ".ENDS out of place ($where)" }
                set ends 1
            }
            {^v} {
                fail "a V element ($where): two names of one net, such as two ports joined by an assign or a port driven by a constant; synth/gaterail_ctrl.tcl's insbuf and hilomap should have put a buffer or tie cell there"
            }
            {^x} {
                if {!$subckt || $ends} { fail "instance outside $top ($where)" }
                set cell [lindex $words end]
                set nodes [lrange $words 1 end-1]
                if {![dict exists $spice_pins $cell]} { fail "unknown cell $cell ($where)" }
                set pins [dict get $spice_pins $cell]
                if {[llength $nodes] != [llength $pins]} { fail "[llength $nodes] nodes for the [llength $pins] pins of $cell ($where)" }
                foreach p $pins n $nodes {
                    if {$p in $supplies} {
                        if {$n ne $p} { fail "supply pin $p on $n ($where)" }
                    } elseif {$n in $supplies} {
                        fail "a constant as node: pin $p of $first on $n ($where); synth/gaterail_ctrl.tcl's hilomap should have made it a tie cell"
                    } elseif {[string match _NC* $n]} {
                        set d input
                        if {[dict exists $lib_dir $cell/$p]} { set d [dict get $lib_dir $cell/$p] }
                        if {$d ne "output"} { fail "open input pin $p of $first ($where): unconnected or an undefined constant" }
                    }
                }
                dict incr count $cell
            }
            default { fail "unexpected line in write_spice's output ($where)" }
        }
    }
    if {!$subckt || !$ends} { fail "no .SUBCKT $top ... .ENDS in write_spice's output" }
    if {[dict size $count] == 0} { fail "$top has no cells" }
    return $count
}

if {[catch {check_output $tmp} count]} {
    file delete $tmp
    error $count
}

# ---- Header, then write_spice's netlist.
set total 0
set summary {}
foreach cell [lsort [dict keys $count]] {
    incr total [dict get $count $cell]
    lappend summary "$cell x[dict get $count $cell]"
}
set f [open $out_sp w]
puts $f "* $top: GENERATED by synth/gaterail_ctrl_spice.tcl (Yosys write_spice) from $in_v; do not edit."
puts $f "* Standard cells instantiated by the pin order of [file tail $cell_spice];"
puts $f "* supplies [join $supplies { }] on every instance."
puts $f "* $total cells: [join $summary {, }]"
puts -nonewline $f [read_text $tmp]
close $f
file delete $tmp
