# block_row.tcl -- occam::blockrow: the row-form block, a 32-bit SSASPL
# shift register (occam::register's structure, on the row cells) with one
# instance or more of every other row cell around it, in plain Tcl (no
# Magic): the one source of the block's Verilog netlist (for OpenROAD),
# and of its expected behaviour (scripts/block_row_sim.tcl).
#
# The register is occam::register's, with row cells, and two latches of
# it drawn from the other latch cells:
#   L1 of group 1 is occam_row__ssaspl9t_1: it takes SI single-ended;
#   Lk of the last group is occam_row__ssaspl_2: it drives SO/SO_N, the
#     block's heaviest load (the output buffer and the pins).
# The clock enters through occam_row__buf_1 (CLK -> CLKB, the chain's
# input). Around it, on bits of the register (dual rail Q/Q_N):
#   and2 X = B4 & HI   (HI/LO from occam_row__tie_1: B = 1)
#   or2  X = B8 | B12
#   xor2 X = B16 ^ B20
#   xor3 X = B21 ^ B22 ^ B23
#   mux2 X = S ? B26 : B25, S/S_N from occam_row__split_1 on pin SEL
#   inv  SEL_N = !SEL
#   d2s  SO_S = SO (single-ended)
# The gates' X outputs are pins (X_N is loaded by nothing but a pin too,
# so that both rails are routed): AND_X AND_X_N OR_X OR_X_N XOR_X XOR_X_N
# XOR3_X XOR3_X_N MUX_X MUX_X_N.

namespace eval occam::blockrow {
    namespace path {::tcl::mathop ::tcl::mathfunc}
    variable top occam_block_row
}

#----------------------------------------------------------------------
# occam::blockrow::instances -- every instance: dicts name cell pins
# (power pins VPWR VGND VPB VNB included, VPB on VPWR and VNB on VGND)
#----------------------------------------------------------------------
proc occam::blockrow::instances {} {
    occam::register::configure -bits 32 -k 4 -latch occam_row__ssaspl_1 \
        -pgen occam_row__pgen_1 -dly occam_row__dly_1 -top occam_block_row
    set k $occam::register::k
    set last [occam::register::groups]
    set out {}
    foreach i [occam::register::instances] {
        set name [dict get $i name]
        set pins [dict get $i pins]
        set cell [dict get $i cell]
        if {$name eq "L1_1"} {
            set cell occam_row__ssaspl9t_1
            dict unset pins D_N
        } elseif {$name eq "L${k}_$last"} {
            set cell occam_row__ssaspl_2
        }
        # the chain starts at the clock buffer's output
        if {$name eq "DL0"} { dict set pins A CLKB }
        lappend out [dict create name $name cell $cell pins $pins]
    }
    foreach {name cell pins} {
        UCLK  occam_row__buf_1   {A CLK X CLKB}
        UTIE  occam_row__tie_1   {HI HI LO LO}
        UAND  occam_row__and2_1  {A B4 A_N B4_N B HI B_N LO X AND_X X_N AND_X_N}
        UOR   occam_row__or2_1   {A B8 A_N B8_N B B12 B_N B12_N X OR_X X_N OR_X_N}
        UXOR  occam_row__xor2_1  {A B16 A_N B16_N B B20 B_N B20_N X XOR_X X_N XOR_X_N}
        UXOR3 occam_row__xor3_1  {A B21 A_N B21_N B B22 B_N B22_N C B23 C_N B23_N X XOR3_X X_N XOR3_X_N}
        USPL  occam_row__split_1 {A SEL X S X_N S_N}
        UMUX  occam_row__mux2_1  {A0 B25 A0_N B25_N A1 B26 A1_N B26_N S S S_N S_N X MUX_X X_N MUX_X_N}
        UINV  occam_row__inv_1   {A SEL Y SEL_N}
        UD2S  occam_row__d2s_1   {Q SO Q_N SO_N X SO_S}
    } {
        lappend out [dict create name $name cell $cell \
            pins [dict merge $pins {VPWR VPWR VGND VGND}]]
    }
    # body pins
    set res {}
    foreach i $out {
        set p [dict get $i pins]
        dict set p VPB VPWR
        dict set p VNB VGND
        dict set i pins $p
        lappend res $i
    }
    return $res
}

#----------------------------------------------------------------------
# occam::blockrow::ports -- the block's ports in order: {name dir}
#----------------------------------------------------------------------
proc occam::blockrow::ports {} {
    return {CLK input SI input SEL input SO output SO_N output SO_S output
            SEL_N output AND_X output AND_X_N output OR_X output OR_X_N output
            XOR_X output XOR_X_N output XOR3_X output XOR3_X_N output
            MUX_X output MUX_X_N output}
}

#----------------------------------------------------------------------
# occam::blockrow::cdlpins -- a cell's pins in its CDL's order (the one
# source of pin order)
#----------------------------------------------------------------------
proc occam::blockrow::cdlpins {root cell} {
    set f [open [file join $root cells $cell $cell.cdl]]
    set t [read $f]
    close $f
    regsub -all {\n\+} $t " " t
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $t -> pins]} {
        error "occam: cell $cell: its CDL has no .subckt line"
    }
    return $pins
}

#----------------------------------------------------------------------
# occam::blockrow::verilog -- the block's structural Verilog (no power
# pins: OpenROAD connects them; `pwr 1` writes them too, for LVS)
#----------------------------------------------------------------------
proc occam::blockrow::verilog {root {pwr 0}} {
    variable top
    set ports {}
    foreach {p d} [ports] { lappend ports $p }
    if {$pwr} { lappend ports VPWR VGND }
    set o "// $top: generated by tcl/occam/block_row.tcl; do not edit\n"
    append o "module $top ([join $ports {, }]);\n"
    foreach {p d} [ports] { append o "  $d $p;\n" }
    if {$pwr} { append o "  inout VPWR;\n  inout VGND;\n" }
    set nets {}
    foreach i [instances] {
        dict for {p n} [dict get $i pins] {
            if {$n ni $ports && $n ni $nets && $n ni {VPWR VGND}} { lappend nets $n }
        }
    }
    foreach n [lsort -dictionary $nets] { append o "  wire $n;\n" }
    foreach i [instances] {
        set cell [dict get $i cell]
        set conn {}
        foreach p [cdlpins $root $cell] {
            if {!$pwr && $p in {VPWR VGND VPB VNB}} continue
            lappend conn ".${p}([dict get $i pins $p])"
        }
        append o "  (* keep *) $cell [dict get $i name] ([join $conn {, }]);\n"
    }
    append o "endmodule\n"
    return $o
}
