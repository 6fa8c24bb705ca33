# Integrator 1 of Lucimo, drawn with the kit's Magic generators

load integrator1

# primitives, microns on the 5 nm grid

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

set metals {m1 m2 m3 m4 m5}
set cuts {via1 via2 via3 via4}

# one cut from metal k to k+1; pads of 0.4 um meet the area rules
proc cut {k x y} {
    global metals cuts
    rect [lindex $metals [expr {$k - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [lindex $metals $k] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [lindex $cuts [expr {$k - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set k $from} {$k < $to} {incr k} { cut $k $x $y }
}

proc finish_cell {cell} {
    global pin
    select top cell
    set pin($cell,bbox) [box values]
    select clear
}

# device cells

# MOS: the generator draws the fingers with no vias. Even diffusion strips (a)
# are tied by a Metal1 bar below the device, odd strips (b) by a Metal2 bar
# below that, and the gates by a Metal1 bar along the contact row. Each of the
# three ends in a via stack to Metal4, the gate's reach um right of the last
# strip and the even strips' spread um further left than usual.
proc mos_cell {cell type w l nf {reach 1.3} {spread 0.0}} {
    global pin
    load $cell
    box 0 0 0 0
    set p [dict merge [sg13g2::${type}_defaults] [list w [expr {double($w) / $nf}] l $l nf $nf \
        doports 1 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]]
    sg13g2::${type}_draw $p

    if {$nf == 1} {
        set first D
        set second S
    } else {
        set first D0
        set second S1
    }
    findlabel $first
    set x0 [lindex [box values] 0]
    set yc [lindex [box values] 1]
    findlabel $second
    set pitch [expr {[lindex [box values] 0] - $x0}]
    findlabel G
    set yg [lindex [box values] 1]
    select top cell
    erase labels
    select clear

    set ym [expr {$yc - max(double($w) / $nf, 0.3) / 2.0}]
    set xl [expr {$x0 + $nf * $pitch}]
    set ya [expr {$ym - 0.85}]
    set yb [expr {$ym - 1.55}]

    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$k % 2 == 0} {
            rect m1 [expr {$x - 0.13}] [expr {$ya - 0.15}] [expr {$x + 0.13}] $yc
        } else {
            rect m1 [expr {$x - 0.15}] [expr {$ym - 0.5}] [expr {$x + 0.15}] $yc
            rect via1 [expr {$x - 0.1}] [expr {$ym - 0.45}] [expr {$x + 0.1}] [expr {$ym - 0.25}]
            rect m2 [expr {$x - 0.15}] [expr {$yb - 0.15}] [expr {$x + 0.15}] [expr {$ym - 0.2}]
        }
    }
    rect m1 [expr {$x0 - 0.8 - $spread}] [expr {$ya - 0.15}] [expr {$x0 + 2 * ($nf / 2) * $pitch + 0.13}] [expr {$ya + 0.15}]
    rect m2 [expr {$x0 + $pitch - 0.15}] [expr {$yb - 0.15}] [expr {$xl + 0.8}] [expr {$yb + 0.15}]
    rect m1 [expr {$x0 + $pitch / 2.0 - 0.1}] [expr {$yg - 0.08}] [expr {$xl + $reach + 0.15}] [expr {$yg + 0.08}]

    stack 1 4 [expr {$x0 - 0.6 - $spread}] $ya
    stack 2 4 [expr {$xl + 0.6}] $yb
    stack 1 4 [expr {$xl + $reach}] $yg
    set pin($cell,a) [list [expr {$x0 - 0.6 - $spread}] $ya]
    set pin($cell,b) [list [expr {$xl + 0.6}] $yb]
    set pin($cell,g) [list [expr {$xl + $reach}] $yg]
    finish_cell $cell
}

# rppd as straight segments in series, joined by Metal1 at alternate ends.
# Bends drawn by the generator would be extracted with a length that the
# schematic's b cannot match, so each segment is given the length that makes
# the series equal to the kit model's effective length for the schematic's
# l and b.
proc res_cell {cell l nseg} {
    global pin
    set w 1.0
    load ${cell}_seg
    box 0 0 0 0
    set p [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0 guard 0 vias 0 doports 1]]
    sg13g2::rppd_draw $p
    findlabel R1
    set yt [lindex [box values] 1]
    findlabel R2
    set yb [lindex [box values] 1]
    select top cell
    erase labels
    finish_cell ${cell}_seg

    load $cell
    set pitch [expr {$w + 1.2}]
    for {set k 0} {$k < $nseg} {incr k} {
        box [snap [expr {$k * $pitch}]] 0 [snap [expr {$k * $pitch}]] 0
        getcell ${cell}_seg
    }
    set xc [expr {0 - [lindex $pin(${cell}_seg,bbox) 0]}]
    set dy [expr {0 - [lindex $pin(${cell}_seg,bbox) 1]}]
    set yt [expr {$yt + $dy}]
    set yb [expr {$yb + $dy}]
    for {set k 0} {$k < $nseg - 1} {incr k} {
        set y [expr {$k % 2 ? $yt : $yb}]
        rect m1 [expr {$xc + $k * $pitch}] [expr {$y - 0.14}] [expr {$xc + ($k + 1) * $pitch}] [expr {$y + 0.14}]
    }
    set xe [expr {$xc + ($nseg - 1) * $pitch}]
    set ye [expr {$nseg % 2 ? $yb : $yt}]
    if {$nseg == 1} {
        set xe [expr {$xc + $pitch}]
        rect m1 $xc [expr {$ye - 0.14}] $xe [expr {$ye + 0.14}]
    }
    stack 1 4 $xc $yt
    stack 1 4 $xe $ye
    set pin($cell,a) [list $xc $yt]
    set pin($cell,b) [list $xe $ye]
    finish_cell $cell
}

# MIM capacitor: bottom plate (b) out on a Metal5 tab to the left, top plate
# (t) out on TopMetal1 to the right and down to Metal5
proc cap_cell {cell side} {
    global pin
    load $cell
    box 0 0 0 0
    set p [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
    sg13g2::cap_cmim_draw $p
    set h [expr {$side / 2.0}]
    rect m5 [expr {-$h - 2.0}] -0.3 [expr {-$h}] 0.3
    stack 4 5 [expr {-$h - 1.8}] 0
    rect m6 [expr {$h - 2.0}] -1.0 [expr {$h + 3.6}] 1.0
    rect m5 [expr {$h + 1.8}] -1.0 [expr {$h + 3.6}] 1.0
    rect via5 [expr {$h + 2.6}] -0.35 [expr {$h + 3.3}] 0.35
    stack 4 5 [expr {$h + 2.0}] 0
    set pin($cell,b) [list [expr {-$h - 1.8}] 0]
    set pin($cell,t) [list [expr {$h + 2.0}] 0]
    finish_cell $cell
}

# placement

# an instance with its cell's lower-left corner at x y
proc place {inst cell x y} {
    global pin
    load integrator1
    box [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell
    set bb [box values]
    set dx [expr {[lindex $bb 0] - [lindex $pin($cell,bbox) 0]}]
    set dy [expr {[lindex $bb 1] - [lindex $pin($cell,bbox) 1]}]
    foreach key [array names pin "$cell,*"] {
        set t [lindex [split $key ,] 1]
        if {$t eq "bbox"} continue
        lassign $pin($key) px py
        set pin($inst,$t) [list [expr {$px + $dx}] [expr {$py + $dy}]]
    }
    set pin($inst,bbox) $bb
}

# substrate tie along a row, on Metal1
proc ptap_strip {x1 x2 y} {
    rect psd [expr {$x1 - 0.07}] [expr {$y - 0.32}] [expr {$x2 + 0.07}] [expr {$y + 0.32}]
    rect psc [expr {$x1}] [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect m1 [expr {$x1}] [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

proc ntap_strip {x1 x2 y} {
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.32}] [expr {$x2 + 0.07}] [expr {$y + 0.32}]
    rect nsc [expr {$x1}] [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect m1 [expr {$x1}] [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# A row holds instances left to right with a gap between them. MOS rows get a
# tie strip under and over the devices, and PMOS rows one NWell over it all.
# The channel above the row takes one track for every net of the row.
set row_order {}
proc row {name kind gap args} {
    global row_order rows rowof
    lappend row_order $name
    set rows($name,kind) $kind
    set rows($name,gap) $gap
    set rows($name,insts) {}
    foreach {inst cell} $args {
        lappend rows($name,insts) [list $inst $cell]
        set rowof($inst) $name
    }
}

# more instances at either end of a row
proc extend_row {name args} {
    global rows rowof
    foreach {inst cell} $args {
        lappend rows($name,insts) [list $inst $cell]
        set rowof($inst) $name
    }
}

proc prepend_row {name args} {
    global rows rowof
    set items {}
    foreach {inst cell} $args {
        lappend items [list $inst $cell]
        set rowof($inst) $name
    }
    set rows($name,insts) [concat $items $rows($name,insts)]
}

set net_order {}
proc net {name args} {
    global net_order nets
    lappend net_order $name
    set nets($name) $args
}

# Slots of a channel that hold a net. Two nets whose tracks do not overlap
# can share one slot, written a|b.
proc slots {tracks name} {
    set out {}
    set k 0
    foreach t $tracks {
        if {$name in [split $t |]} { lappend out $k }
        incr k
    }
    return $out
}

proc place_rows {} {
    global row_order rows pin rowof net_order nets chan order at
    set y 0.0
    foreach r $row_order {
        set kind $rows($r,kind)
        set y0 [expr {$y + ($kind in {n p r} ? 2.0 : 0.0)}]
        set x 0.0
        set top $y0
        foreach item $rows($r,insts) {
            lassign $item inst cell
            lassign $pin($cell,bbox) cx1 cy1 cx2 cy2
            if {[info exists at($inst)]} { set x [expr {max($x, $at($inst))}] }
            place $inst $cell $x $y0
            set x [expr {$x + ($cx2 - $cx1) + $rows($r,gap)}]
            set top [expr {max($top, $y0 + $cy2 - $cy1)}]
        }
        set x2 [expr {$x - $rows($r,gap)}]
        if {$kind in {n p r}} {
            set ylo [expr {$y0 - 1.0}]
            set yhi [expr {$top + 1.0}]
            if {$kind eq "p"} {
                ntap_strip -1.8 $x2 $ylo
                ntap_strip -1.8 $x2 $yhi
                rect nwell -2.6 [expr {$ylo - 1.0}] [expr {$x2 + 1.0}] [expr {$yhi + 1.0}]
                set tie VDD
            } else {
                ptap_strip -1.8 $x2 $ylo
                ptap_strip -1.8 $x2 $yhi
                set tie VSS
            }
            stack 1 4 -1.5 $ylo
            stack 1 4 -1.5 $yhi
            set pin(tie_lo_$r,a) [list -1.5 $ylo]
            set pin(tie_hi_$r,a) [list -1.5 $yhi]
            set rowof(tie_lo_$r) $r
            set rowof(tie_hi_$r) $r
            lappend nets($tie) [list tie_lo_$r a] [list tie_hi_$r a]
            set top [expr {$yhi + 1.0}]
        }
        set tracks {}
        if {[info exists order($r)]} { set tracks $order($r) }
        foreach n $net_order {
            if {[slots $tracks $n] eq {} && [in_row $n $r]} { lappend tracks $n }
        }
        set chan($r,tracks) $tracks
        set chan($r,y) [expr {$top + 1.5}]
        set chan($r,end) $x2
        set y [expr {$top + 3.0 + 1.2 * [llength $tracks]}]
    }
}

# tracks, risers and trunks

# Each net gets one Metal3 track in the channel above every row it touches,
# reached from each terminal by a straight Metal4 riser. A net that touches
# more than one row also gets a Metal4 trunk at the left edge, which ties its
# tracks together. The N replica of the pilot bridge has its trunks on the
# right edge of the C1 array instead (`right_trunk`), and VSS has shield
# trunks there too, which join its tracks in the replica rows only.

# DAC channels and trunks

# The top plates swing between the references and the low-pass nodes every
# period, so any capacitance from a top plate to the other half moves charge
# across and shows up as gain error. These nets take an explicit order in
# their channels and among the trunks. Of them, only a pair that is joined
# anyway (a top plate and its own low-pass node, the ends of R1, R or C_lp)
# sits side by side, VSS shields separate the rest and a blank slot (-) leaves room beside
# a long track. VSS runs the whole row in these channels and joins every VSS
# trunk.
# The P and N tracks of a pair run to the same far end, so both halves carry
# the same wiring capacitance.
set order(clp) {VSS - LPP TOPP - VSS - TOPN LPN - VSS}
foreach r {dacn dacp} { set order($r) {VSS LPP TOPP VSS TOPN LPN VSS} }
set order(res) {VSS S1N LPP LPN S1P VSS}
array set partner {LPP LPN LPN LPP TOPP TOPN TOPN TOPP MP MN MN MP}

# trunks, inner to outer
set trunks {VSS - S1N S1P - VSS TOPN LPN VSS LPP TOPP VSS}

# CMFB channels and trunks

# The CMFB reads any charge that a clock edge puts on its switched capacitors'
# plates as a common-mode error, and it reads unequal charge on the P and N
# plates the same way. Each plate therefore sits beside only its own
# capacitor's other plate and VSS shields, in its three channels and among the
# trunks. The shields are at the bottom of each channel. The N plates sit
# higher in the channels and so have longer risers, which is made up by
# placing the P trunks outside the N ones.
set plates {VSS ota_csp_top ota_csp_bot VSS ota_csn_bot ota_csn_top VSS}
array set partner {ota_csp_top ota_csn_top ota_csn_top ota_csp_top ota_csp_bot ota_csn_bot ota_csn_bot ota_csp_bot}
lappend trunks ota_csn_top ota_csn_bot VSS ota_csp_bot ota_csp_top VSS

# OTA channels and trunks

# The bias lines, vcm_sense and cmfb act on both halves, so any coupling from
# one output (or from gp, ccp or sinkp) to them turns the differential signal
# into a common-mode error. Each P net sits beside its N partner between VSS
# shields, and vcm_sense has shields of its own.
foreach r {oina oinb} { set order($r) {S1P S1N VSS ota_gp ota_gn VSS ota_tail} }
set order(onm) {ota_sinkp ota_sinkn VSS O1P O1N VSS ota_gp ota_gn VSS ota_ccp ota_ccn VSS
    ota_vcm_sense VSS IBIAS ota_pbias ota_tail ota_ncasc ota_su ota_etail ota_eda ota_edb ota_ea ota_cmfb VDD}
set order(osw) [concat $plates {O1P O1N VSS ota_vcm_sense VSS}]
set order(opm) [concat $plates {O1P O1N VSS ota_gp ota_gn VSS ota_vcm_sense VSS
    ota_pbias ota_tail ota_ncasc ota_su ota_ea ota_cmfb VDD}]
set order(occ) [concat $plates {O1P O1N VSS ota_ccp ota_ccn VSS ota_vcm_sense VSS}]
array set partner {O1P O1N O1N O1P ota_gp ota_gn ota_gn ota_gp ota_ccp ota_ccn ota_ccn ota_ccp
    ota_sinkp ota_sinkn ota_sinkn ota_sinkp}
lappend trunks O1N O1P VSS ota_gn ota_gp VSS ota_ccn ota_ccp VSS ota_vcm_sense VSS \
    ota_pbias ota_tail ota_ncasc ota_su ota_ea ota_cmfb

proc draw_net {name} {
    global nets pin rowof chan row_order trunks ports order partner right_trunk units_n replica_rows reach
    set used {}
    foreach r $row_order {
        if {[slots $chan($r,tracks) $name] ne {}} { lappend used $r }
    }
    foreach t $nets($name) { lappend terms($rowof([lindex $t 0])) $t }

    set xts {}
    set rxs {}
    if {[info exists right_trunk($name)]} { set rxs $right_trunk($name) }
    if {$name ni $units_n} {
        if {[llength $used] > 1 && $name ni $trunks} { lappend trunks $name }
        foreach k [lsearch -all -exact $trunks $name] { lappend xts [expr {-3.5 - 1.2 * $k}] }
    }
    set rlo 1e9
    set rhi -1e9

    set ylo 1e9
    set yhi -1e9
    set first 1
    foreach r $used {
        set shielding [expr {$name eq "VSS" && [info exists order($r)]}]
        set with_terms [info exists terms($r)]
        foreach k [slots $chan($r,tracks) $name] {
            set yt [expr {$chan($r,y) + 1.2 * $k}]
            set xrs {}
            if {$r in $replica_rows} { set xrs $rxs }
            set xs [concat $xts $xrs]
            if {[info exists reach($name,$r)]} { lappend xs $reach($name,$r) }
            if {$with_terms} {
                foreach t $terms($r) {
                    lassign $pin([join $t ,]) x y
                    rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
                    cut 3 $x $yt
                    lappend xs $x
                }
                set with_terms 0
            }
            if {$shielding} { lappend xs $chan($r,end) }
            if {[info exists partner($name)]} {
                foreach t $nets($partner($name)) {
                    if {$rowof([lindex $t 0]) eq $r} { lappend xs [lindex $pin([join $t ,]) 0] }
                }
            }
            foreach xt [concat $xts $xrs] { cut 3 $xt $yt }
            set ylo [expr {min($ylo, $yt)}]
            set yhi [expr {max($yhi, $yt)}]
            if {$xrs ne {}} {
                set rlo [expr {min($rlo, $yt)}]
                set rhi [expr {max($rhi, $yt)}]
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            rect m3 [expr {$x1 - 0.2}] [expr {$yt - 0.15}] [expr {$x2 + 0.2}] [expr {$yt + 0.15}]
            if {$first && $name in $ports} {
                box [snap $x1] [snap $yt] [snap $x1] [snap $yt]
                label $name c m3
                port make
            }
            set first 0
        }
    }
    foreach xt $xts {
        rect m4 [expr {$xt - 0.15}] $ylo [expr {$xt + 0.15}] $yhi
    }
    foreach xt $rxs {
        rect m4 [expr {$xt - 0.15}] $rlo [expr {$xt + 0.15}] $rhi
    }
}

set ports {VDD VSS VCM IBIAS VINP VINN VREFP VREFN PHI1 PHI1B PHI2 PHI2B PHI1P PHI1PB PHI1N PHI1NB
    PILOT TRIM_EN T0 T1 T2 T3 T0B T1B T2B T3B V2P V2N V1P V1N O1P O1N S1P S1N PBP PBN}

# device cells

res_cell dev_r100k 77.80 5
res_cell dev_rz 74.92 6
res_cell dev_rshunt 69.90 5
res_cell dev_rgarm 97.24 40
res_cell dev_rc 25.01 5

cap_cell dev_c46 46.0
cap_cell dev_clp 45.95
cap_cell dev_cs 34.9
cap_cell dev_cc 44.7
cap_cell dev_cm 14.14
cap_cell dev_csw 11.55
cap_cell dev_ci 10.0
cap_cell dev_c1fix 66.08
cap_cell dev_c1unit 12.17

# switches of the DAC
mos_cell dev_dacn sg13_lv_nmos 8 0.4 4
mos_cell dev_dacp sg13_lv_pmos 16 0.4 4

# OTA1
mos_cell dev_nb sg13_lv_nmos 10 4 2
mos_cell dev_pr sg13_lv_pmos 4 4 1
mos_cell dev_ntail sg13_lv_nmos 110 4 22
mos_cell dev_pc sg13_lv_pmos 2 4 1
mos_cell dev_nc sg13_lv_nmos 0.5 4 1
mos_cell dev_in sg13_lv_nmos 25 2 5
mos_cell dev_ncm sg13_lv_nmos 10 1 2
mos_cell dev_pi sg13_lv_pmos 8 2 1
mos_cell dev_net sg13_lv_nmos 1 4 1
mos_cell dev_nea sg13_lv_nmos 3 8 1
mos_cell dev_neac sg13_lv_nmos 4 1 1
mos_cell dev_pep sg13_lv_pmos 2 8 1
mos_cell dev_psul sg13_lv_pmos 0.5 4 1
mos_cell dev_nsd sg13_lv_nmos 2 1 1
mos_cell dev_nsu sg13_lv_nmos 0.5 1 1
mos_cell dev_pl1 sg13_lv_pmos 16 4 4
mos_cell dev_p6 sg13_lv_pmos 34 0.42 8
mos_cell dev_n8 sg13_lv_nmos 40 0.5 8
mos_cell dev_n7 sg13_lv_nmos 80 4 16
# CMFB switches. The gate's via stack is 1.9 um clear of the drain's (0.7 um
# elsewhere), because the two risers run side by side up to the channel and
# would couple each clock into its plate by up to 2 fF.
mos_cell dev_nsw sg13_lv_nmos 0.15 0.13 1 2.5
mos_cell dev_psw sg13_lv_pmos 0.3 0.13 1 2.5
mos_cell dev_nswt sg13_lv_nmos 1.5 0.13 1 2.5
mos_cell dev_pswt sg13_lv_pmos 3 0.13 1 2.5

# C1 bank switches, bit k sized 2^k; the off switches are minimum
foreach k {0 1 2 3} {
    set wn [expr {2.0 * (1 << $k)}]
    mos_cell dev_tn$k sg13_lv_nmos $wn 0.4 1
    mos_cell dev_tp$k sg13_lv_pmos [expr {2 * $wn}] 0.4 1
}
mos_cell dev_toffn sg13_lv_nmos 0.3 0.4 1
mos_cell dev_toffp sg13_lv_pmos 0.3 0.4 1

# rows, bottom to top

# the eight C_lp units, the C_s pair at the centre
row clp c 2.0 \
    clina dev_c46 cl1 dev_clp clinc dev_c46 cl2 dev_clp csp dev_cs \
    csn dev_cs cl3 dev_clp clinb dev_c46 cl4 dev_clp clind dev_c46

# DAC switches, beside their capacitors
row dacn n 2.0 dn1 dev_dacn dn2 dev_dacn dn3 dev_dacn dn6 dev_dacn dn5 dev_dacn dn4 dev_dacn
row dacp p 2.0 dp1 dev_dacp dp2 dev_dacp dp3 dev_dacp dp6 dev_dacp dp5 dev_dacp dp4 dev_dacp

# R0's halves, R1, R and Rz of both sides, mirrored about the centre, then the
# tees' shunts and C_pre, whose two units each join MP to MN
row res r 3.0 \
    r0ap1 dev_r100k r0ap2 dev_r100k r0bp1 dev_r100k r0bp2 dev_r100k \
    r1n dev_r100k rn dev_r100k rzp dev_rz \
    rzn dev_rz rp dev_r100k r1p dev_r100k \
    r0bn2 dev_r100k r0bn1 dev_r100k r0an2 dev_r100k r0an1 dev_r100k \
    rgsp dev_rshunt rgsn dev_rshunt cpa dev_clp cpb dev_clp

# 1 MOhm arms of the resonator tees
row rg r 3.0 rgpa dev_rgarm rgna dev_rgarm rgpb dev_rgarm rgnb dev_rgarm

# fixed parts of C1
row c1fix c 4.0 cfp dev_c1fix cfn dev_c1fix

# C1 units of both sides in one common-centroid array of 6 by 5, with a ring
# of dummies. Each pair of units mirrored through the centre shares a bit,
# and only the two bit-0 units cannot pair within a side.
set c1_map {
    {N3 P3 N2 P2 N3 P3}
    {P3 N3 P1 N1 P3 N3}
    {P2 N2 P0 N0 N2 P2}
    {N3 P3 N1 P1 N3 P3}
    {P3 N3 P2 N2 P3 N3}
}
set c1_units {}
for {set r 0} {$r < 7} {incr r} {
    set args {}
    for {set c 0} {$c < 8} {incr c} {
        if {$r == 0 || $r == 6 || $c == 0 || $c == 7} {
            set inst c1d_${r}_$c
            lappend c1_dummies $inst
        } else {
            set code [lindex $c1_map [expr {$r - 1}] [expr {$c - 1}]]
            set inst c1u_[string tolower $code]_${r}_$c
            lappend c1_units [list $inst $code]
        }
        lappend args $inst dev_c1unit
    }
    row c1r$r c 2.0 {*}$args
}

# C1 bank switches of both sides
row tsn n 2.0 \
    tpn0 dev_tn0 tpn1 dev_tn1 tpn2 dev_tn2 tpn3 dev_tn3 \
    tpo0 dev_toffn tpo1 dev_toffn tpo2 dev_toffn tpo3 dev_toffn \
    tno0 dev_toffn tno1 dev_toffn tno2 dev_toffn tno3 dev_toffn \
    tnn0 dev_tn0 tnn1 dev_tn1 tnn2 dev_tn2 tnn3 dev_tn3
row tsp p 2.0 \
    tpp0 dev_tp0 tpp1 dev_tp1 tpp2 dev_tp2 tpp3 dev_tp3 \
    tpq0 dev_toffp tpq1 dev_toffp tpq2 dev_toffp tpq3 dev_toffp \
    tnq0 dev_toffp tnq1 dev_toffp tnq2 dev_toffp tnq3 dev_toffp \
    tnp0 dev_tp0 tnp1 dev_tp1 tnp2 dev_tp2 tnp3 dev_tp3

# OTA1 input pair as a common-centroid quad over two rows, a dummy at each end
row oina n 2.0 ind1 dev_in m1pa dev_in m1na dev_in ind2 dev_in
row oinb n 2.0 ind3 dev_in m1nb dev_in m1pb dev_in ind4 dev_in

# OTA1, Rc with the devices it joins
row onm n 2.0 \
    mt dev_ntail m7p dev_n7 m8p dev_n8 rcp dev_rc rcn dev_rc m8n dev_n8 m7n dev_n7 \
    mb dev_nb mr dev_nb mnc dev_nc mc dev_ncm met dev_net mea dev_nea meb dev_nea \
    meac dev_neac mebc dev_neac sdp dev_nsd sdn dev_nsd sup dev_nsu sun dev_nsu
row osw n 2.0 \
    s1ptn dev_nswt s1pbn dev_nsw s1ntn dev_nswt s1nbn dev_nsw \
    s2ptn dev_nswt s2pbn dev_nsw s2ntn dev_nswt s2nbn dev_nsw
row opm p 2.0 \
    m6p dev_p6 ml1p dev_pl1 ml1n dev_pl1 m6n dev_p6 \
    mpr dev_pr mpc dev_pc mi dev_pi mep dev_pep meq dev_pep sul dev_psul \
    s1ptp dev_pswt s1pbp dev_psw s1ntp dev_pswt s1nbp dev_psw \
    s2ptp dev_pswt s2pbp dev_psw s2ntp dev_pswt s2nbp dev_psw
row occ c 2.0 \
    ccp dev_cc cmp dev_cm cspo dev_csw ci dev_ci csno dev_csw cmn dev_cm ccn dev_cc

# nets

# inputs and prefilter
net VINP {r0ap1 a} {r0ap2 a}
net VINN {r0an1 a} {r0an2 a}
net MP {r0ap1 b} {r0ap2 b} {r0bp1 a} {r0bp2 a} {cpa t} {cpb b}
net MN {r0an1 b} {r0an2 b} {r0bn1 a} {r0bn2 a} {cpa b} {cpb t}

# summing nodes
net S1P {r1p b} {rn b} {rgnb b} {m1na g} {m1nb g} {cfp t} {tpo0 b} {tpo1 b} {tpo2 b} {tpo3 b} \
    {tpq0 b} {tpq1 b} {tpq2 b} {tpq3 b}
net S1N {r1n b} {rp b} {rgpb b} {m1pa g} {m1pb g} {cfn t} {tno0 b} {tno1 b} {tno2 b} {tno3 b} \
    {tnq0 b} {tnq1 b} {tnq2 b} {tnq3 b}

# DAC
net LPP {rp a} {cl1 t} {cl3 t} {cl2 b} {cl4 b} {dn3 b} {dp3 b} \
    {r0bn1 b} {r0bn2 b} {r1n a} {clina b} {clinb b} {clinc t} {clind t}
net LPN {rn a} {cl2 t} {cl4 t} {cl1 b} {cl3 b} {dn6 b} {dp6 b} \
    {r0bp1 b} {r0bp2 b} {r1p a} {clina t} {clinb t} {clinc b} {clind b}
net TOPP {csp t} {dn1 b} {dp1 b} {dn2 b} {dp2 b} {dn3 a} {dp3 a}
net TOPN {csn t} {dn4 b} {dp4 b} {dn5 b} {dp5 b} {dn6 a} {dp6 a}
net VREFP {dn1 a} {dp1 a} {dn5 a} {dp5 a}
net VREFN {dn2 a} {dp2 a} {dn4 a} {dp4 a}
net PHI1P {dn1 g} {dn4 g}
net PHI1PB {dp1 g} {dp4 g}
net PHI1N {dn2 g} {dn5 g}
net PHI1NB {dp2 g} {dp5 g}

# resonator tees from integrator 2
net V2P {rgpa a}
net V2N {rgna a}
net rgp_mid {rgpa b} {rgpb a} {rgsp a}
net rgn_mid {rgna b} {rgnb a} {rgsn a}

# C1 banks and Rz
net XP {cfp b} {rzp a} {tpn0 a} {tpn1 a} {tpn2 a} {tpn3 a} {tpp0 a} {tpp1 a} {tpp2 a} {tpp3 a}
net XN {cfn b} {rzn a} {tnn0 a} {tnn1 a} {tnn2 a} {tnn3 a} {tnp0 a} {tnp1 a} {tnp2 a} {tnp3 a}
net V1P {rzp b}
net V1N {rzn b}
foreach side {p n} {
    foreach k {0 1 2 3} {
        set units {}
        foreach u $c1_units {
            lassign $u inst code
            if {$code eq "[string toupper $side]$k"} { lappend units [list $inst b] }
        }
        net c1${side}_u$k {*}$units [list t${side}n$k b] [list t${side}p$k b] \
            [list t${side}o$k a] [list t${side}q$k a]
    }
}
foreach k {0 1 2 3} {
    net T$k [list tpn$k g] [list tnn$k g] [list tpq$k g] [list tnq$k g]
    net T${k}B [list tpp$k g] [list tnp$k g] [list tpo$k g] [list tno$k g]
}
foreach u $c1_units {
    lassign $u inst code
    lappend nets(S1[string index $code 0]) [list $inst t]
}

# OTA1
net O1P {m6p b} {m8p b} {ccp b} {cmp t} {sdp g} {s2ptn a} {s2ptp a}
net O1N {m6n b} {m8n b} {ccn b} {cmn t} {sdn g} {s2ntn a} {s2ntp a}
net IBIAS {mb b} {mb g} {mr g} {mt g} {met g} {m7p g} {m7n g}
net ota_pbias {mr b} {mpr b} {mpr g} {mpc g} {sul g} {ml1p g} {ml1n g}
net ota_tail {mt b} {m1pa a} {m1pb a} {m1na a} {m1nb a} {mc a} {mi b}
net ota_ncasc {mpc b} {mnc b} {mnc g} {m8p g} {m8n g}
net ota_gp {m1pa b} {m1pb b} {sup b} {ml1p b} {m6p g} {rcp a}
net ota_gn {m1na b} {m1nb b} {sun b} {ml1n b} {m6n g} {rcn a}
net ota_ccp {rcp b} {ccp t}
net ota_ccn {rcn b} {ccn t}
net ota_sinkp {m8p a} {m7p b}
net ota_sinkn {m8n a} {m7n b}
net ota_vcm_sense {mc g} {mea g} {cmp b} {cmn b} {s2pbn a} {s2pbp a} {s2nbn a} {s2nbp a}
net ota_cmfb {mi g} {meac b} {meq b} {ci t}
net ota_etail {met b} {mea a} {meb a}
net ota_eda {mea b} {meac a}
net ota_edb {meb b} {mebc a}
net ota_ea {meac g} {mebc b} {mebc g} {mep b} {mep g} {meq g}
net ota_su {sul b} {sdp b} {sdn b} {sup g} {sun g}
net ota_csp_top {cspo t} {s1ptn b} {s1ptp b} {s2ptn b} {s2ptp b}
net ota_csp_bot {cspo b} {s1pbn b} {s1pbp b} {s2pbn b} {s2pbp b}
net ota_csn_top {csno t} {s1ntn b} {s1ntp b} {s2ntn b} {s2ntp b}
net ota_csn_bot {csno b} {s1nbn b} {s1nbp b} {s2nbn b} {s2nbp b}
net PHI1 {s1ptn g} {s1pbn g} {s1ntn g} {s1nbn g}
net PHI1B {s1ptp g} {s1pbp g} {s1ntp g} {s1nbp g}
net PHI2 {s2ptn g} {s2pbn g} {s2ntn g} {s2nbn g} {dn3 g} {dn6 g}
net PHI2B {s2ptp g} {s2pbp g} {s2ntp g} {s2nbp g} {dp3 g} {dp6 g}

# supplies and VCM
net VCM {csp b} {csn b} {rgsp b} {rgsn b} {meb g} \
    {s1ptn a} {s1ptp a} {s1pbn a} {s1pbp a} {s1ntn a} {s1ntp a} {s1nbn a} {s1nbp a}
net VDD {mc b} {mi a} {mpr a} {mpc a} {mep a} {meq a} {sul a} {ml1p a} {ml1n a} {m6p a} {m6n a} {ci b}
net VSS {mb a} {mr a} {mt a} {mnc a} {met a} {sdp a} {sdn a} {sup a} {sun a} {m7p a} {m7n a}
foreach inst {ind1 ind2 ind3 ind4} {
    lappend nets(VSS) [list $inst a] [list $inst b] [list $inst g]
}
foreach inst $c1_dummies {
    lappend nets(VSS) [list $inst t] [list $inst b]
}

# pilot bridge

res_cell dev_rpa 77.60 4
res_cell dev_rpb 7.47 1
res_cell dev_rpp 79.79 10
cap_cell dev_repfix 23.33
cap_cell dev_repunit 4.27
cap_cell dev_cj 25.76
mos_cell dev_invp sg13_lv_pmos 1 0.13 1
mos_cell dev_invn sg13_lv_nmos 0.5 0.13 1
mos_cell dev_bsw1 sg13_lv_nmos 1 0.13 1
mos_cell dev_bsw2 sg13_lv_nmos 2 0.13 1
foreach k {0 1 2 3} {
    set wn [expr {0.25 * (1 << $k)}]
    mos_cell dev_rtn$k sg13_lv_nmos $wn 0.4 1
    mos_cell dev_rtp$k sg13_lv_pmos [expr {2 * $wn}] 0.4 1
}
# The off switches join a unit net to Y. Their unit via stack sits 2 um further
# out, because the two risers run side by side up to the channel and would
# couple Y to the unit, which adds to the replica whenever the unit is on.
mos_cell dev_roffn sg13_lv_nmos 0.3 0.4 1 1.3 2.0
mos_cell dev_roffp sg13_lv_pmos 0.3 0.4 1 1.3 2.0

extend_row res \
    rap dev_rpa rbp dev_rpb rpp dev_rpp rjp dev_r100k \
    rjn dev_r100k rpn dev_rpp rbn dev_rpb ran dev_rpa
# the replicas' fixed parts at the row ends, below their blocks
prepend_row c1fix rfp dev_repfix
extend_row c1fix cj dev_cj rfn dev_repfix

# The replica banks (cnom = 1 pF) join the C1 array in two blocks of 3 by 5,
# left and right of C1's dummy ring, with an outer ring of their own size.
# The P replica fills the left block and the N replica the right one, each
# with every bit centred on its own block, so that neither replica's tracks
# cross the other's units.
set rep_map {
    {P3 P2 P3}
    {P3 P1 P3}
    {P2 P0 P2}
    {P3 P1 P3}
    {P3 P2 P3}
}
set rep_units {}
for {set r 0} {$r < 7} {incr r} {
    set left {}
    set right {}
    for {set c 0} {$c < 4} {incr c} {
        if {$r == 0 || $r == 6 || $c == 0} {
            lappend left rpd_${r}_l$c dev_repunit
            lappend right rpd_${r}_r$c dev_repunit
            lappend rep_dummies rpd_${r}_l$c rpd_${r}_r$c
            continue
        }
        set code [lindex $rep_map [expr {$r - 1}] [expr {$c - 1}]]
        set mirror [string map {P N} $code]
        lappend left rpu_[string tolower $code]_${r}_l$c dev_repunit
        lappend right rpu_[string tolower $mirror]_${r}_r$c dev_repunit
        lappend rep_units [list rpu_[string tolower $code]_${r}_l$c $code] \
            [list rpu_[string tolower $mirror]_${r}_r$c $mirror]
    }
    set reversed {}
    foreach {inst cell} $right { set reversed [linsert $reversed 0 $inst $cell] }
    prepend_row c1r$r {*}$left
    extend_row c1r$r {*}$reversed
}

# Each replica's switches sit at the row end nearest its own trunks (the N
# ones under the N block, `at`), so that its unit nets stay short.
prepend_row tsn \
    rpo3 dev_roffn rpo2 dev_roffn rpo1 dev_roffn rpo0 dev_roffn \
    rpn3 dev_rtn3 rpn2 dev_rtn2 rpn1 dev_rtn1 rpn0 dev_rtn0
extend_row tsn \
    ipn dev_invn mdp dev_bsw1 s1p dev_bsw2 s2p dev_bsw1 s3p dev_bsw2 s4p dev_bsw1 enp dev_bsw1 \
    enn dev_bsw1 s4n dev_bsw1 s3n dev_bsw2 s2n dev_bsw1 s1n dev_bsw2 mdn dev_bsw1 \
    rnn0 dev_rtn0 rnn1 dev_rtn1 rnn2 dev_rtn2 rnn3 dev_rtn3 \
    rno0 dev_roffn rno1 dev_roffn rno2 dev_roffn rno3 dev_roffn
prepend_row tsp \
    rpq3 dev_roffp rpq2 dev_roffp rpq1 dev_roffp rpq0 dev_roffp \
    rpp3 dev_rtp3 rpp2 dev_rtp2 rpp1 dev_rtp1 rpp0 dev_rtp0
extend_row tsp \
    ipp dev_invp \
    rnp0 dev_rtp0 rnp1 dev_rtp1 rnp2 dev_rtp2 rnp3 dev_rtp3 \
    rnq0 dev_roffp rnq1 dev_roffp rnq2 dev_roffp rnq3 dev_roffp
set at(rnn0) 200.0
set at(rnp0) 200.0

net PBP {enp b}
net PBN {enn b}
net PILOT {ipn g} {ipp g} {rap a}
net TRIM_EN {mdp g} {mdn g} {enp g} {enn g}
net pb_pb {ipn b} {ipp b} {ran a}
net pb_pap {rap b} {mdp b}
net pb_pan {ran b} {mdn b}
net pb_dp {mdp a} {rbp a} {rpp a} {s1p a}
net pb_dn {mdn a} {rbn a} {rpn a} {s1n a}
net pb_jp {rpp b} {s4p a} {rjp a} {cj t}
net pb_jn {rpn b} {s4n a} {rjn a} {cj b}
net pb_kp {rjp b} {enp a}
net pb_kn {rjn b} {enn a}
net pb_xp {s1p b} {s2p b} {rfp b} \
    {rpn0 a} {rpn1 a} {rpn2 a} {rpn3 a} {rpp0 a} {rpp1 a} {rpp2 a} {rpp3 a}
net pb_xn {s1n b} {s2n b} {rfn b} \
    {rnn0 a} {rnn1 a} {rnn2 a} {rnn3 a} {rnp0 a} {rnp1 a} {rnp2 a} {rnp3 a}
net pb_yp {s3p b} {s4p b} {rfp t} \
    {rpo0 b} {rpo1 b} {rpo2 b} {rpo3 b} {rpq0 b} {rpq1 b} {rpq2 b} {rpq3 b}
net pb_yn {s3n b} {s4n b} {rfn t} \
    {rno0 b} {rno1 b} {rno2 b} {rno3 b} {rnq0 b} {rnq1 b} {rnq2 b} {rnq3 b}
foreach side {p n} {
    foreach k {0 1 2 3} {
        set units {}
        foreach u $rep_units {
            lassign $u inst code
            if {$code eq "[string toupper $side]$k"} { lappend units [list $inst b] }
        }
        net pb${side}_u$k {*}$units [list r${side}n$k b] [list r${side}p$k b] \
            [list r${side}o$k a] [list r${side}q$k a]
    }
}
foreach u $rep_units {
    lassign $u inst code
    lappend nets(pb_y[string tolower [string index $code 0]]) [list $inst t]
}
foreach k {0 1 2 3} {
    lappend nets(T$k) [list rpn$k g] [list rnn$k g] [list rpq$k g] [list rnq$k g]
    lappend nets(T${k}B) [list rpp$k g] [list rnp$k g] [list rpo$k g] [list rno$k g]
}
lappend nets(PHI1) {s1p g} {s3p g} {s1n g} {s3n g}
lappend nets(PHI2) {s2p g} {s4p g} {s2n g} {s4n g}
lappend nets(VCM) {rbp b} {rbn b} {s2p a} {s3p a} {s2n a} {s3n a}
lappend nets(VDD) {ipp a}
lappend nets(VSS) {ipn a}
foreach inst $rep_dummies {
    lappend nets(VSS) [list $inst t] [list $inst b]
}

# replica channels and trunks

# Y, the replica plate that is sampled onto J, counts any capacitance to X or
# to a unit net in the other state as part of the replica, and any
# capacitance to the other half's X as a part taken off. Ground counts about
# 25 times less, but a unit that is off hangs on Y, so long unit tracks beside
# shields make the replica count less at low codes and shrink the bridge's
# span. Each replica's nets therefore stay on its own side and short, and a
# VSS shield runs between any two nets of one replica. The P replica's trunks
# are the innermost on the left, and the N replica's mirror them on the right
# edge of the array. In a channel, a P net and its N partner share one slot
# where their tracks do not overlap.
set replica_p {pb_yp VSS pbp_u0 VSS pbp_u1 VSS pbp_u2 VSS pbp_u3 VSS pb_xp}
set replica_n {pb_yn VSS pbn_u0 VSS pbn_u1 VSS pbn_u2 VSS pbn_u3 VSS pb_xn}
set replica_rows {c1fix c1r0 c1r1 c1r2 c1r3 c1r4 c1r5 c1r6 tsn tsp}
set trunks [concat $replica_p $trunks]

proc in_row {name r} {
    global nets rowof
    foreach t $nets($name) {
        if {$rowof([lindex $t 0]) eq $r} { return 1 }
    }
    return 0
}

# each P net with its N partner in one slot, a VSS shield between slots
proc shared_slots {r p_nets n_nets} {
    set out {}
    foreach a $p_nets b $n_nets {
        set slot {}
        if {[in_row $a $r]} { lappend slot $a }
        if {[in_row $b $r]} { lappend slot $b }
        if {$slot ne {}} { lappend out [join $slot |] VSS }
    }
    return [lrange $out 0 end-1]
}

set units_p {pb_yp pbp_u0 pbp_u1 pbp_u2 pbp_u3 pb_xp}
set units_n {pb_yn pbn_u0 pbn_u1 pbn_u2 pbn_u3 pb_xn}
foreach r {c1fix c1r1 c1r2 c1r3 c1r4 c1r5} {
    set order($r) [shared_slots $r $units_p $units_n]
}
# Two couplings are drawn on purpose. Each MIM unit couples its top plate to
# its own bottom plate by 0.59 fF outside the device, so every unit counts 2 %
# large and the span shrinks. Each Y therefore runs beside the other half's
# bit-3 unit net along the tsn row (11 fF), which takes that back at the top
# codes. Each Y also runs beside its own X in the tsp row (6 fF in all), which
# centres the balance.
set order(tsp) [concat pb_xp|pb_xn [shared_slots tsp [lrange $units_p 0 4] [lrange $units_n 0 4]]]
foreach n {pb_xp pb_yp} { set reach($n,tsp) 75.0 }
foreach n {pb_xn pb_yn} { set reach($n,tsp) 170.0 }
set order(tsn) [concat [shared_slots tsn [lrange $units_p 1 3] [lrange $units_n 1 3]] \
    VSS pbn_u3 pb_yp VSS pb_yn pbp_u3 VSS pb_xp|pb_xn]
foreach n {pb_yp pbp_u3} { set reach($n,tsn) 240.0 }
foreach n {pb_yn pbn_u3} { set reach($n,tsn) 0.0 }

# draw

place_rows
set mirror [expr {[lindex $pin(rpd_1_l0,bbox) 0] + [lindex $pin(rpd_1_r0,bbox) 2]}]
set k 0
foreach n $replica_n {
    lappend right_trunk($n) [expr {$mirror + 3.5 + 1.2 * $k}]
    incr k
}
foreach n $net_order { draw_net $n }

load integrator1
select top cell
puts "integrator1 [box values]"
gds write build/gds/integrator1.gds
quit -noprompt
