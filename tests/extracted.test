# Extracted netlist and junction comparison tests

package require tcltest 2.5
namespace import tcltest::*
package require forgedelay::extracted

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set nand [file join $cases extracted_nand.spice]

# Layout sums of case_nand: area and perimeter of each net
set layout {x {0.2 2.4} vpwr {0.4 4.0} n1 {0.1 1.2} vgnd {0.4 4.0}}

# Write the NAND as the strip rule would, with each net's sums scaled
proc rule_nand {name {area_scale {}} {perimeter_scale {}}} {
    global layout
    set sums {}
    foreach {net pair} $layout {
        lassign $pair area perimeter
        set a 1.0
        set p 1.0
        foreach {pattern scale} $area_scale {
            if {[string match $pattern $net]} { set a $scale }
        }
        foreach {pattern scale} $perimeter_scale {
            if {[string match $pattern $net]} { set p $scale }
        }
        dict set sums $net [list [expr {$area * $a}] [expr {$perimeter * $p}]]
    }
    lassign [dict get $sums vpwr] vpwr_area vpwr_perimeter
    lassign [dict get $sums x] x_area x_perimeter
    lassign [dict get $sums n1] n1_area n1_perimeter
    lassign [dict get $sums vgnd] vgnd_area vgnd_perimeter
    set text "* case_nand by the rule
.subckt case_nand A B VGND VNB VPB VPWR X
XMP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=0.5 l=0.15 ad=0 as=[expr {$vpwr_area / 2}] pd=0 ps=[expr {$vpwr_perimeter / 2}]
XMP2 X B VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.15 ad=0 as=0 pd=0 ps=0
XMN1 X A n1 VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 ad=$x_area as=0 pd=$x_perimeter ps=0
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 ad=$n1_area as=$vgnd_area pd=$n1_perimeter ps=$vgnd_perimeter
.ends case_nand
"
    set path [makeFile $text $name.spice]
    return [fd::extracted::read $path case_nand]
}

proc failures {rule} {
    dict get [fd::extracted::compare $rule [fd::extracted::read $::nand case_nand]] failures
}

# Read extractions
test extracted-1 "an extraction reads with its ports, devices, continuation lines and elements" -body {
    set netlist [fd::extracted::read $nand case_nand]
    list [dict get $netlist ports] [llength [dict get $netlist devices]] \
        [dict get [lindex [dict get $netlist devices] 1] parameters] [dict get $netlist elements]
} -result {{A B VGND VNB VPB VPWR X} 5 {ad 0.1 pd 1.0 as 0.05 ps 0.6 w 0.5 l 0.15} {{Cw0 A X 1e-17} {Rfloat0 well_1 0 1e15}}}

test extracted-2 "a line that is neither a device nor a capacitor or resistor fails" -body {
    fd::extracted::read [file join $cases extracted_garbled.spice] case_nand
} -returnCodes error -match glob -result {*extracted_garbled.spice:4: device L1 is of an unknown element kind 'L'}

test extracted-3 "a missing extraction fails" -body {
    fd::extracted::read [file join $cases extracted_no_such_file.spice] case_nand
} -returnCodes error -match glob -result {file not found: *extracted_no_such_file.spice}

test extracted-4 "an extraction without the cell fails" -body {
    fd::extracted::read $nand case_other
} -returnCodes error -match glob -result {*extracted_nand.spice: no subcircuit case_other}

test extracted-5 "a device with a non-numeric parameter fails" -body {
    fd::extracted::read [makeFile ".subckt case_bad A X VGND VNB\nX0 X A VGND VNB nfet ad=big\n.ends\n" bad.spice] case_bad
} -returnCodes error -match glob -result {*bad.spice:2: device X0: parameter ad has the non-numeric value 'big'}

test extracted-5.1 "a length with a scale factor fails" -body {
    fd::extracted::read [makeFile ".subckt case_scaled A X VGND VNB\nX0 X A VGND VNB nfet w=0.5u\n.ends\n" scaled.spice] case_scaled
} -returnCodes error -match glob -result {*scaled.spice:2: device X0: parameter w=0.5u is not a plain number}

test extracted-5.2 "an element that is neither a MOS device nor a capacitor or resistor fails" -body {
    fd::extracted::read [makeFile ".subckt case_diode A X VGND VNB\nX0 X A VGND VNB nfet ad=1\nD1 A VGND diode\n.ends\n" diode.spice] case_diode
} -returnCodes error -match glob -result {*diode.spice:3: device D1 is neither a MOS device nor a capacitor or resistor}

test extracted-5.3 "a device without four nodes fails" -body {
    fd::extracted::read [makeFile ".subckt case_three A X VGND\nX0 X A VGND nfet ad=1\n.ends\n" three.spice] case_three
} -returnCodes error -match glob -result {*three.spice:2: device X0 needs 4 nodes and a model, not 'X A VGND nfet'}

test extracted-6 "a subcircuit without .ends fails" -body {
    fd::extracted::read [makeFile ".subckt case_open A X VGND VNB\nX0 X A VGND VNB nfet ad=1\n" open.spice] case_open
} -returnCodes error -match glob -result {*open.spice:1: .SUBCKT case_open has no .ENDS}

test extracted-6.1 "a subcircuit that another opens before its .ends fails" -body {
    fd::extracted::read [makeFile ".subckt case_open A X VGND VNB\nX0 X A VGND VNB nfet ad=1\n.subckt case_next A\n.ends\n" unclosed.spice] case_open
} -returnCodes error -match glob -result {*unclosed.spice:1: .SUBCKT case_open has no .ENDS before line 3}

test extracted-6.2 "a subcircuit defined twice fails" -body {
    fd::extracted::read [makeFile ".subckt case_two A X VGND VNB\nX0 X A VGND VNB nfet ad=1\n.ends\n.subckt case_two A\n.ends\n" twice.spice] case_two
} -returnCodes error -match glob -result {*twice.spice:4: subcircuit case_two is defined twice (first at line 1)}

test extracted-7 "a device without its junction area fails when the sums are taken" -body {
    fd::extracted::junctions [fd::extracted::read [makeFile ".subckt case_bare A X VGND VNB\nX0 X A VGND VNB nfet w=1 l=0.15\n.ends\n" bare.spice] case_bare]
} -returnCodes error -match glob -result {*bare.spice:2: device X0 has no ad}

# Sum junctions on nets
test extracted-8 "sums on each net count every finger of m" -body {
    set sums [fd::extracted::junctions [rule_nand sums]]
    lmap net {x vpwr n1 vgnd} {format "%s %.3f %.3f" $net {*}[dict values [dict get $sums $net]]}
} -result {{x 0.200 2.400} {vpwr 0.400 4.000} {n1 0.100 1.200} {vgnd 0.400 4.000}}

test extracted-9 "the layout's sums add the fingers of each net" -body {
    set sums [fd::extracted::junctions [fd::extracted::read $nand case_nand]]
    lmap net {x vpwr a_5_7 vgnd} {format "%s %.3f %.3f" $net {*}[dict values [dict get $sums $net]]}
} -result {{x 0.200 2.400} {vpwr 0.400 4.000} {a_5_7 0.100 1.200} {vgnd 0.400 4.000}}

# Match nets
test extracted-10 "nets match by the devices around them, whatever the extraction calls them" -body {
    set matches [fd::extracted::match [rule_nand match] [fd::extracted::read $nand case_nand]]
    lmap net [lsort [dict keys $matches]] {string cat $net = [dict get $matches $net]}
} -result {a=a b=b n1=a_5_7 vgnd=vgnd vnb=vnb vpb=vpb vpwr=vpwr x=x}

test extracted-11 "an extraction connected otherwise fails" -body {
    set text [string map {"X4 a_5_7 B VGND" "X4 a_5_7 A VGND"} [fd::slurp $nand]]
    fd::extracted::match [rule_nand rewired] [fd::extracted::read [makeFile $text rewired_layout.spice] case_nand]
} -returnCodes error -match glob -result {case_nand: the extraction's devices are not connected as the netlist's are*}

test extracted-12 "two nets that no device tells apart fail" -body {
    set twin [fd::extracted::read [file join $cases extracted_twin.spice] case_twin]
    fd::extracted::match $twin $twin
} -returnCodes error -result {case_twin: nets n1, n2 cannot be told apart from the devices around them}

test extracted-13 "ports that differ fail" -body {
    set text [string map {"VPWR X" "VPWR Y" " X A " " Y A " " X B " " Y B "} [fd::slurp $nand]]
    fd::extracted::match [rule_nand ports] [fd::extracted::read [makeFile $text ports_layout.spice] case_nand]
} -returnCodes error -match glob -result {case_nand: the extraction has the ports *}

test extracted-14 "a stack's inner net is found, and nets with a gate or a port are not" -body {
    fd::extracted::stack_inner_nets [rule_nand inner]
} -result {n1}

# Bound the rule against the layout
test extracted-15 "the layout's own sums pass" -body {
    failures [rule_nand equal]
} -result {}

test extracted-16 "total area 24 % high and low passes, 26 % high and low fails" -body {
    list [failures [rule_nand a124 {* 1.24}]] [failures [rule_nand a076 {* 0.76}]] \
        [failures [rule_nand a126 {* 1.26}]] [failures [rule_nand a074 {* 0.74}]]
} -result {{} {} {{case_nand total area ratio 1.260 is more than 25 % from 1}} {{case_nand total area ratio 0.740 is more than 25 % from 1}}}

test extracted-17 "total perimeter 34 % high passes, 36 % high and low fails" -body {
    list [failures [rule_nand p134 {} {* 1.34}]] [failures [rule_nand p136 {} {* 1.36}]] \
        [failures [rule_nand p064 {} {* 0.64}]]
} -result {{} {{case_nand total perimeter ratio 1.360 is more than 35 % from 1}} {{case_nand total perimeter ratio 0.640 is more than 35 % from 1}}}

test extracted-18 "a contacted net at a factor of 1.59 passes and at 1.61 either way fails" -body {
    list [failures [rule_nand x159 {x 1.59}]] [failures [rule_nand x161 {x 1.61}]] \
        [failures [rule_nand x062 [list x [expr {1 / 1.61}]]]] [failures [rule_nand xp161 {} {x 1.61}]]
} -result {{} {{case_nand net X area ratio 1.610 is outside a factor of 1.6}} {{case_nand net X area ratio 0.621 is outside a factor of 1.6}} {{case_nand net X perimeter ratio 1.610 is outside a factor of 1.6}}}

test extracted-19 "a stack's inner net is listed with its ratio and left out of the node bound" -body {
    set result [fd::extracted::compare [rule_nand n25 {n1 2.5}] [fd::extracted::read $nand case_nand]]
    set row [lsearch -inline -index 1 [dict get $result nets] n1]
    list [dict get $result failures] [dict get $row kind] [format %.2f [dict get $row area_ratio]]
} -result {{} {stack inner} 2.50}

# Merge fingers
test extracted-20 "parallel fingers in either order merge into one device with the same sums" -body {
    set netlist [fd::extracted::read $nand case_nand]
    set merged [fd::extracted::read [makeFile [fd::extracted::merge $netlist] merged.spice] case_nand]
    list [lmap device [dict get $merged devices] {dict get $device name}] \
        [dict get [lindex [dict get $merged devices] 0] parameters] \
        [expr {[fd::extracted::junctions $merged] eq [fd::extracted::junctions $netlist]}] \
        [dict get $merged elements]
} -result {{X0 X2 X3 X4} {m 2 w 0.5 l 0.15 ad 0.05 as 0.1 pd 0.6 ps 1} 1 {{Cw0 A X 1e-17} {Rfloat0 well_1 0 1e15}}}

test extracted-21 "a device that already has m is refused by the merge" -body {
    fd::extracted::merge [rule_nand refused]
} -returnCodes error -match glob -result {*device XMP1 already has m; only single fingers are merged}

# Run signoff extract
test extracted-22 "an extraction that signoff refuses fails with signoff's words" -body {
    fd::extracted::extract [file join [fd::root] signoff layout.toml] nokit_cell \
        [file join [temporaryDirectory] refused] [file join [temporaryDirectory] refused_logs]
} -cleanup {
    file delete -force [file join [temporaryDirectory] refused] [file join [temporaryDirectory] refused_logs]
} -returnCodes error -match glob -result {signoff extract * failed:*nokit_cell*}

test extracted-23 "an extraction that writes no netlist fails" -setup {
    set bin [file join [temporaryDirectory] standin]
    file mkdir $bin
    file link -symbolic [file join $bin signoff] [file join $cases extracted_standin_signoff.sh]
    set kept_path $env(PATH)
    set env(PATH) $bin:$env(PATH)
} -body {
    fd::extracted::extract [file join [fd::root] signoff layout.toml] sky130_fd_sc_hd__lpflow_inputiso0p_1 \
        [file join [temporaryDirectory] none] [file join [temporaryDirectory] none_logs]
} -cleanup {
    set env(PATH) $kept_path
    file delete -force $bin
} -returnCodes error -match glob -result {signoff extract * wrote no *sky130_fd_sc_hd__lpflow_inputiso0p_1.spice:*stand-in signoff*}

cleanupTests
