#---------------------------------------------------------------------------------------------------
# Adjudo's netgen LVS setup (adjudo/signoff.py `lvs` passes this file to `netgen -batch lvs`).
#
# It sources the kit's own setup, by its path in the installed kit (never a copy of it):
#   $ADJUDO_KIT_NETGEN_SETUP (signoff sets it from the kit it checked, env.pdk_root()), else
#   $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
# and then tightens one thing: the W and L tolerance of the MOS transistors.
#
# Why: the kit gives every MOSFET {w 0.01} {l 0.01}, a 1 % relative window (netgen flags a property
# when |a - b| / mean(a, b) exceeds it). Everything we draw is on the 5 nm manufacturing grid, so a
# width that is off at all is off by at least one grid step, and 1 % cannot see that:
#   * one grid step on every finger of the widest finger the project draws (8.000 um: restore_l
#     N1/N2, the MS4 of both cells) is 0.005 / 8.000 = 6.25e-4 of W (0.0625 %);
#   * one grid step on ONE finger of the widest device (lta_cell MS4, 55 fingers, 440 um) is
#     0.005 / 440 = 1.1e-5 of W, and of the widest parallel group netgen compares (lta8's eight
#     M6, merged: 1136 um) 4.4e-6;
#   * one grid step in L on the longest gate (SU2, L = 20 um) is 2.5e-4 of L.
# The floor: a clean layout must match exactly. Magic extracts W and L as integer multiples of its
# 5 nm internal unit, the reference carries the same decimal values (4 decimals), and netgen adds
# the widths of parallel fingers (up to 144 of them: lta8's M6) in double precision: the only
# difference left on a clean layout is that float sum, under 144 * 2^-53 ~ 2e-14 of W.
# So the tolerance is 1e-6: more than 10^7 times the float sum's error, 4.4 times tighter than the
# smallest real error above (one finger of the widest parallel group), 625 times tighter than one
# grid step on the widest finger. Any W or L that differs from the reference by a grid step is a
# property error; a layout that matches has W and L equal to the reference to the float sum.
# A size that cannot be drawn exactly fails here by design (the size is put on the grid, never the
# tolerance opened): a design W that is not nf whole grid steps (W = 62.015 with nf = 8), or a finger
# W or an L that is an odd number of 5 nm steps, which Magic's device generator draws 5 nm larger (it
# snaps half the size to the grid: w 7.995 -> 8.000, l 1.105 -> 1.110). adjudo/sizing.py therefore
# sizes every finger and every L on the generator's 10 nm grid (DRAW_GRID).
#---------------------------------------------------------------------------------------------------

if {[info exists ::env(ADJUDO_KIT_NETGEN_SETUP)]} {
    set adjudo_kit_setup $::env(ADJUDO_KIT_NETGEN_SETUP)
} elseif {[info exists ::env(PDK_ROOT)]} {
    set adjudo_kit_setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
} else {
    error "adjudo netgen setup: neither ADJUDO_KIT_NETGEN_SETUP nor PDK_ROOT is set"
}
if {![file readable $adjudo_kit_setup]} {
    error "adjudo netgen setup: kit setup not found: $adjudo_kit_setup"
}
source $adjudo_kit_setup

set adjudo_mos_tolerance 1e-6

# the kit's MOS transistors (its "(MOS) transistors" and extended-drain sections), varactors excluded
set adjudo_mos {
    sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_g5v0d10v5
    sky130_fd_pr__nfet_03v3_nvt sky130_fd_pr__nfet_05v0_nvt
    sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_mvt
    sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_g5v0d10v5
    sky130_fd_pr__special_nfet_latch sky130_fd_pr__special_nfet_pass
    sky130_fd_pr__special_pfet_latch sky130_fd_pr__special_pfet_pass
    sky130_fd_pr__special_nfet_01v8 sky130_fd_pr__special_pfet_01v8_hvt
    sky130_fd_pr__nfet_20v0_zvt sky130_fd_pr__nfet_20v0_nvt sky130_fd_pr__nfet_20v0_iso
    sky130_fd_pr__nfet_20v0 sky130_fd_pr__pfet_20v0
    sky130_fd_pr__nfet_g5v0d16v0 sky130_fd_pr__pfet_g5v0d16v0
}
set adjudo_tightened {}
foreach dev $adjudo_mos {
    foreach c {1 2} {
        if {[lsearch [set cells$c] $dev] >= 0} {
            property "-circuit$c $dev" tolerance [list w $adjudo_mos_tolerance] [list l $adjudo_mos_tolerance]
            lappend adjudo_tightened "$c:$dev"
        }
    }
}
# signoff checks this line in netgen's log: the setup ran to here
puts stdout "ADJUDO_NETGEN_SETUP mos_tolerance=$adjudo_mos_tolerance kit=$adjudo_kit_setup tightened=[join $adjudo_tightened ,]"
