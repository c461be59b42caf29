# ------------------------------------------------------------------------------
# tk_core.tcl   Magic layout of the drawn row tk_core
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Header and detector devices
# ------------------------------------------------------------------------------
# One line a device, in placement order from the row end outwards: the
# header, the pfets and nfets of tk_det_lo, then the nfets and pfets of
# tk_det_st, so that the two detectors meet at their bias mirrors. Nets are
# those of tk_core; inner nets of the detectors carry a lo_ or st_ prefix.
# The source column is drawn on the left and the drain on the right. They are
# swapped where needed, so that g, sense, outb and idle face the middle of
# their detector and stay short.
# Keep each group of one type and body together; a change of group opens a
# well gap, and a tap stands at least every 12 um. A device of long_gate or
# longer is drawn in a second row above the tracks, wherever it stands here.
# A device wider than 1.68 um is drawn as parallel copies of 1.68 um
# (suffixes _a, _b, ...), which LVS merges. Every other copy is turned round,
# so that neighbouring copies face each other with the same net.
#   name        type  w     l     drain     gate      source    body

set periphery {
    hdr_xn0     nfet  1     0.15  vddv      rst       vss       vss
    hdr_xp1     pfet  0.42  1     vddv      supn1     vdda      vdda
    hdr_xp2     pfet  1.68  0.3   vddv      supn2     vdda      vdda
    lo_xnb      nfet  0.42  8     lo_cut    lo_nm     lo_sense  vss
    lo_xpbs     pfet  0.42  16    lo_bias   vss       vdda      vdda
    lo_xpi      pfet  0.42  4     lo_idle   vrep      vdda      vdda
    lo_xpr1     pfet  0.42  0.15  vdda      vrep      lo_rearm  vdda
    lo_xpr2     pfet  0.42  0.15  lo_rearm  lo_outb   lo_idle   vdda
    lo_xpen     pfet  0.42  0.15  lo_nm     lo_idle   lo_bias   vdda
    lo_xpsw     pfet  0.84  0.15  lo_top    lo_idle   vdda      vdda
    lo_xpa      pfet  1.26  7     lo_g      lo_g      lo_top    vdda
    lo_xpb_a    pfet  1.68  1     lo_sense  lo_g      vrep      vdda
    lo_xpb_b    pfet  1.68  1     vrep      lo_g      lo_sense  vdda
    lo_xpb_c    pfet  1.68  1     lo_sense  lo_g      vrep      vdda
    lo_xpb_d    pfet  1.68  1     vrep      lo_g      lo_sense  vdda
    lo_xpk      pfet  0.42  1     lo_sense  lo_outb   vdda      vdda
    lo_xp1      pfet  0.42  1     lo_outb   lo_sense  vdda      vdda
    lo_xp2      pfet  0.42  0.5   det_lo    lo_outb   vdda      vdda
    lo_xn2      nfet  0.42  0.5   vss       lo_outb   det_lo    vss
    lo_xn1      nfet  0.42  1     vss       lo_sense  lo_outb   vss
    lo_xcut     nfet  0.84  0.15  lo_cut    lo_outb   vss       vss
    lo_xngr     nfet  0.42  0.15  vss       lo_idle   lo_g      vss
    lo_xnr      nfet  0.42  0.15  vss       lo_idle   lo_sense  vss
    lo_xni      nfet  0.84  0.5   vss       vrep      lo_idle   vss
    lo_xna      nfet  0.84  2     lo_cut    lo_nm     lo_g      vss
    lo_xnm      nfet  0.42  2     lo_nm     lo_nm     lo_cut    vss
    st_xnm      nfet  0.42  2     st_nm     st_nm     st_cut    vss
    st_xnb      nfet  0.42  4     st_sense  st_nm     st_cut    vss
    st_xna      nfet  0.84  2     st_g      st_nm     st_cut    vss
    st_xni      nfet  0.84  0.5   st_idle   vrep      vss       vss
    st_xnr      nfet  0.42  0.15  st_sense  st_idle   vss       vss
    st_xngr     nfet  0.42  0.15  st_g      st_idle   vss       vss
    st_xnfb     nfet  0.42  0.15  st_g      st_sense  st_cut    vss
    st_xcut     nfet  0.84  0.15  st_cut    st_outb   vss       vss
    st_xn1      nfet  0.42  1     st_outb   st_sense  vss       vss
    st_xn2      nfet  0.42  0.5   det_st    st_outb   vss       vss
    st_xp2      pfet  0.42  0.5   vdda      st_outb   det_st    vdda
    st_xp1      pfet  0.42  1     vdda      st_sense  st_outb   vdda
    st_xpk      pfet  0.42  1     vdda      st_outb   st_sense  vdda
    st_xpb_a    pfet  1.68  1     vrep      st_g      st_sense  vdda
    st_xpb_b    pfet  1.68  1     st_sense  st_g      vrep      vdda
    st_xpa      pfet  0.84  1     st_top    st_g      st_g      vdda
    st_xpsw     pfet  0.84  0.15  vdda      st_idle   st_top    vdda
    st_xpen     pfet  0.42  0.15  st_bias   st_idle   st_nm     vdda
    st_xpr2     pfet  0.42  0.15  st_idle   st_outb   st_rearm  vdda
    st_xpr1     pfet  0.42  0.15  st_rearm  vrep      vdda      vdda
    st_xpi      pfet  0.42  4     vdda      vrep      st_idle   vdda
    st_xpbs1    pfet  0.42  16    st_mid    vss       vdda      vdda
    st_xpbs2    pfet  0.42  16    st_bias   vss       st_mid    vdda
}

# ------------------------------------------------------------------------------
# Cell sizes, as in cells/tk_cell.spice
# ------------------------------------------------------------------------------
# Devices in one row of the cell share diffusion, so the two pull-ups must
# keep one width, the two pulldowns one width, and the access and reset
# devices one width.

set pull_up   {0.42 0.15}
set pull_down {0.84 0.15}
set access    {0.42 0.15}
set reset     {0.42 0.15}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The cell is 2.32 um x 5.06 um, mirror-symmetric about its vertical axis.

set cells       16
set cell_width  2.32
set cell_height 5.06
set cap_width   1.0
set out_file    build/layout/tk_core.gds

snap internal

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} {
    square m1 $x $y 0.145
    square mcon $x $y 0.085
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

# Places a kit transistor with its diffusion centred on x and its bottom edge
# at y. The gate contact is below the diffusion (bottom) or above it (top).
proc mos {name type w l x y contact} {
    set top    [expr {$contact eq "top"}]
    set bottom [expr {$contact eq "bottom"}]
    if {$type eq "nfet"} {
        set margin [expr {$bottom ? 0.44 : 0.13}]
        set half   [expr {$l / 2.0 + 0.29}]
    } else {
        set margin [expr {$bottom ? 0.50 : 0.31}]
        set half   [expr {$l / 2.0 + 0.47}]
    }
    box [um [expr {$x - $half}]] [um [expr {$y - $margin}]] [um [expr {$x - $half}]] [um [expr {$y - $margin}]]
    set params [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
        [list w $w l $l nf 1 guard 0 topc $top botc $bottom viasrc 0 viadrn 0 viagate 0]]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$params
}

# centre of the left and right source/drain contacts, and of the gate contact
proc sd_left {x l} { return [expr {$x - $l / 2.0 - 0.145}] }
proc sd_right {x l} { return [expr {$x + $l / 2.0 + 0.145}] }
proc gate_y {type y w contact} {
    set offset [expr {$type eq "nfet" ? 0.275 : 0.32}]
    if {$contact eq "bottom"} { return [expr {$y - $offset}] }
    return [expr {$y + $w + $offset}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# tk_cell
# ------------------------------------------------------------------------------

load tk_cell
set w_pu [lindex $pull_up 0];   set l_pu [lindex $pull_up 1]
set w_pd [lindex $pull_down 0]; set l_pd [lindex $pull_down 1]
set w_ax [lindex $access 0];    set l_ax [lindex $access 1]
set w_rs [lindex $reset 0];     set l_rs [lindex $reset 1]

# Three rows of devices on the same gate pitch. In each row, neighbouring
# devices of equal width share a source or drain: the generator cells overlap
# there, contact on contact. The pull-ups share vddv, the pulldowns and the
# reset devices share vss, and the access and reset devices share the
# storage nodes.
set pitch   [expr {$l_pd + 0.29}]
set x_axis  [expr {$cell_width / 2.0}]
set x_gate  [expr {$x_axis - $pitch / 2.0}]
set x_ax    [expr {$x_gate - $pitch}]
set x_node  [sd_left $x_gate $l_pd]
set x_bl    [sd_left $x_ax $l_ax]
set x_pad   [expr {$x_node - 0.42}]

set y_ptap   0.05
set y_ar     1.43
set y_rst    [expr {$y_ar - 0.3}]
set y_wl     [expr {$y_rst - 0.37}]
set y_vss    [expr {$y_ar + $w_ax + 0.235}]
set y_pd     [expr {$y_ar + $w_ax + 0.47}]
set y_top_n  [expr {$y_pd + $w_pd}]
set y_gate   [expr {$y_top_n + 0.33}]
set y_pu     [expr {$y_top_n + 0.66}]
set y_ntap   [expr {$y_pu + $w_pu + 0.27}]

proc mirror {x} { global cell_width; return [expr {$cell_width - $x}] }
proc rail_contact {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    square mcon $x $y 0.085
}
proc wire_contact {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    square mcon $x $y 0.085
}

# mirror pairs: the left device as placed, the right one about the cell axis
foreach {left right} {xpm0 xpm1 xnm0 xnm1 xnm2 xnm5 xnm3 xnm4} {
    switch $left {
        xpm0 { set type pfet; set w $w_pu; set l $l_pu; set x $x_gate; set y $y_pu }
        xnm0 { set type nfet; set w $w_pd; set l $l_pd; set x $x_gate; set y $y_pd }
        xnm2 { set type nfet; set w $w_rs; set l $l_rs; set x $x_gate; set y $y_ar }
        xnm3 { set type nfet; set w $w_ax; set l $l_ax; set x $x_ax;   set y $y_ar }
    }
    mos $left  $type $w $l $x $y none
    mos $right $type $w $l [mirror $x] $y none
}

foreach x [list $x_gate [mirror $x_gate]] {
    # inverter gate from pulldown to pull-up
    rect poly [expr {$x - 0.075}] [expr {$y_top_n + 0.05}] [expr {$x + 0.075}] [expr {$y_pu - 0.05}]
}
foreach x [list $x_ax [mirror $x_ax]] {
    # access gate down to its wordline contact
    rect poly [expr {$x - 0.075}] [expr {$y_wl - 0.165}] [expr {$x + 0.075}] [expr {$y_ar - 0.05}]
    rect poly [expr {$x - 0.135}] [expr {$y_wl - 0.165}] [expr {$x + 0.135}] [expr {$y_wl + 0.165}]
    rect li [expr {$x - 0.165}] [expr {$y_wl - 0.085}] [expr {$x + 0.165}] [expr {$y_wl + 0.085}]
    square pc $x $y_wl 0.085
    rail_contact $x $y_wl
}

# both reset gates joined below the row, one contact on the axis
foreach x [list $x_gate [mirror $x_gate]] {
    rect poly [expr {$x - 0.075}] [expr {$y_rst - 0.135}] [expr {$x + 0.075}] [expr {$y_ar - 0.05}]
}
rect poly [expr {$x_gate - 0.075}] [expr {$y_rst - 0.135}] [expr {[mirror $x_gate] + 0.075}] [expr {$y_rst + 0.135}]
rect li [expr {$x_axis - 0.165}] [expr {$y_rst - 0.085}] [expr {$x_axis + 0.165}] [expr {$y_rst + 0.085}]
square pc $x_axis $y_rst 0.085
rail_contact $x_axis $y_rst

# inverter gate contacts, outside the storage nodes
foreach {x pad} [list $x_gate $x_pad [mirror $x_gate] [mirror $x_pad]] {
    rect poly [expr {min($x, $pad - 0.165)}] [expr {$y_gate - 0.135}] [expr {max($x, $pad + 0.165)}] [expr {$y_gate + 0.135}]
    rect li [expr {$pad - 0.165}] [expr {$y_gate - 0.085}] [expr {$pad + 0.165}] [expr {$y_gate + 0.085}]
    square pc $pad $y_gate 0.085
    wire_contact $pad $y_gate
}

# storage nodes, one strip each through the three rows
foreach {x node} [list $x_node data [mirror $x_node] datan] {
    rect li [expr {$x - 0.085}] [expr {$y_ar + 0.1}] [expr {$x + 0.085}] [expr {$y_pu + $w_pu - 0.1}]
    box [um [expr {$x - 0.085}]] [um [expr {$y_ar + $w_ax + 0.1}]] [um [expr {$x + 0.085}]] [um [expr {$y_ar + $w_ax + 0.2}]]
    label $node c li
}

# vss of the reset devices and pulldowns, strapped on metal2 to the tap row
rect li [expr {$x_axis - 0.085}] [expr {$y_ar + 0.1}] [expr {$x_axis + 0.085}] [expr {$y_pd + 0.1}]
mcon $x_axis $y_vss
via1 $x_axis $y_vss
via1 $x_axis [expr {$y_ptap + 0.185}]
rect m2 [expr {$x_axis - 0.1}] [expr {$y_ptap + 0.185}] [expr {$x_axis + 0.1}] $y_vss

# vddv of the pull-ups to the n tap row
rect li [expr {$x_axis - 0.085}] [expr {$y_pu + 0.1}] [expr {$x_axis + 0.085}] [expr {$y_ntap + 0.1}]

# access devices to their bit lines
foreach x [list $x_bl [mirror $x_bl]] {
    mcon $x [expr {$y_ar + $w_ax / 2.0}]
    via1 $x [expr {$y_ar + $w_ax / 2.0}]
    rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $cell_height
}

# cross coupling: data runs above the gate contacts to the right gate, datan
# below them to the left gate. The two wires are the same length, one the
# other turned half a turn about the cell centre.
set y_data  [expr {$y_gate + 0.18}]
set y_datan [expr {$y_gate - 0.18}]
set x_right [mirror $x_pad]
wire_contact $x_node $y_data
rect m1 $x_node [expr {$y_data - 0.07}] [expr {$x_right + 0.07}] [expr {$y_data + 0.07}]
rect m1 [expr {$x_right - 0.07}] $y_gate [expr {$x_right + 0.07}] [expr {$y_data + 0.07}]
wire_contact [mirror $x_node] $y_datan
rect m1 [expr {$x_pad - 0.07}] [expr {$y_datan - 0.07}] [mirror $x_node] [expr {$y_datan + 0.07}]
rect m1 [expr {$x_pad - 0.07}] [expr {$y_datan - 0.07}] [expr {$x_pad + 0.07}] $y_gate

# rails and tap rows
proc rails {x1 x2 {inset 0}} {
    global y_ptap y_ntap y_rst y_wl y_pu cell_height
    rect psd [expr {$x1 + $inset}] $y_ptap [expr {$x2 - $inset}] [expr {$y_ptap + 0.37}]
    rect li  $x1 [expr {$y_ptap + 0.02}] $x2 [expr {$y_ptap + 0.35}]
    rect m1  $x1 $y_ptap $x2 [expr {$y_ptap + 0.37}]
    rect nwell $x1 [expr {$y_pu - 0.31}] $x2 [expr {$y_ntap + 0.55}]
    rect nsd [expr {$x1 + $inset}] $y_ntap [expr {$x2 - $inset}] [expr {$y_ntap + 0.37}]
    rect li  $x1 [expr {$y_ntap + 0.02}] $x2 [expr {$y_ntap + 0.35}]
    rect m1  $x1 $y_ntap $x2 [expr {$y_ntap + 0.37}]
    rect m1  $x1 [expr {$y_rst - 0.115}] $x2 [expr {$y_rst + 0.115}]
    rect m1  $x1 [expr {$y_wl - 0.115}] $x2 [expr {$y_wl + 0.115}]
}
proc taps {x1 x2} {
    global y_ptap y_ntap
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.2} {set x [expr {$x + 1.0}]} {
        square psc $x [expr {$y_ptap + 0.185}] 0.085
        square nsc $x [expr {$y_ntap + 0.185}] 0.085
        mcon [expr {$x + 0.5}] [expr {$y_ptap + 0.185}]
        mcon [expr {$x + 0.5}] [expr {$y_ntap + 0.185}]
    }
}
rails 0 $cell_width
taps 0 $cell_width

# ------------------------------------------------------------------------------
# tk_core: the row of cells
# ------------------------------------------------------------------------------

load tk_core
for {set k 0} {$k < $cells} {incr k} {
    box [um [expr {$k * $cell_width}]] 0um [um [expr {$k * $cell_width}]] 0um
    getcell tk_cell
    identify x$k
}
set row_end [expr {$cells * $cell_width}]

# end caps: tap rows and a dummy poly line tied to vss where the row stops
set y_tie [expr {$y_ptap + 0.695}]
foreach {x1 x2} [list [expr {-$cap_width}] 0 $row_end [expr {$row_end + $cap_width}]] {
    set xd [expr {($x1 + $x2) / 2.0}]
    rect poly [expr {$xd - 0.075}] [expr {$y_tie - 0.135}] [expr {$xd + 0.075}] [expr {$y_pu + $w_pu + 0.1}]
    rect poly [expr {$xd - 0.165}] [expr {$y_tie - 0.135}] [expr {$xd + 0.165}] [expr {$y_tie + 0.135}]
    square pc $xd $y_tie 0.085
    rect li [expr {$xd - 0.085}] [expr {$y_ptap + 0.25}] [expr {$xd + 0.085}] [expr {$y_tie + 0.165}]
    square psc $xd [expr {$y_ptap + 0.185}] 0.085
    square nsc $xd [expr {$y_ntap + 0.185}] 0.085
}

# rails and bit lines of the top cell, for the ports
rails [expr {-$cap_width}] [expr {$row_end + $cap_width}] 0.2
for {set k 0} {$k < $cells} {incr k} {
    set x0 [expr {$k * $cell_width}]
    set bl  [expr {$x0 + $x_bl}]
    set blb [expr {$x0 + [mirror $x_bl]}]
    rect m2 [expr {$bl - 0.1}] 0 [expr {$bl + 0.1}] $cell_height
    rect m2 [expr {$blb - 0.1}] 0 [expr {$blb + 0.1}] $cell_height
    port_label bl$k  m2 [expr {$bl - 0.1}] 0 [expr {$bl + 0.1}] 0.3
    port_label blb$k m2 [expr {$blb - 0.1}] 0 [expr {$blb + 0.1}] 0.3
}

# ------------------------------------------------------------------------------
# Header and detectors at the right end
# ------------------------------------------------------------------------------
# The devices stand in one row with their gate contacts below. Each source,
# drain and well tap rises on metal1 to its net's metal2 track above the row
# (upper), and each gate drops to its net's track below it (lower). A device
# of long_gate or more stands in a second row above the upper tracks, with
# its gate contact on top and all its pins on tracks above it (far), so that
# the 16 um bias devices do not stretch the row.

set track_pitch 0.46
set y_dev       1.5
set long_gate   8

# A detector net named in sensitive never takes a track beside another one
# or beside a fast net over the same stretch: the track between is left to a
# quiet net or left empty. Sensitive nets take the tracks nearest the row.
# In the macro, the wiring of these nets slowed the detectors' trip and
# re-arm, and their coupling added to it.
set sensitive {g sense outb idle nm}
set fast      {vddv rst supn1 supn2 det_lo det_st vrep}

proc kind_of {net} {
    global sensitive fast
    if {[lsearch -exact $fast $net] >= 0} { return fast }
    if {[regexp {^[a-z]+_(.+)$} $net -> tail] && [lsearch -exact $sensitive $tail] >= 0} { return sensitive }
    return quiet
}

# rst drops on metal2 to the first lower track; vddv and vss rise on metal1
set x_rst  [expr {$row_end + $cap_width + 0.4}]
set x_vddv [expr {$x_rst + 0.5}]
set x_vss  [expr {$x_vddv + 0.5}]
rect m1 $row_end [expr {$y_rst - 0.115}] $x_rst [expr {$y_rst + 0.115}]
rect m1 $row_end $y_ntap $x_vddv [expr {$y_ntap + 0.37}]
rect m1 $row_end $y_ptap $x_vss [expr {$y_ptap + 0.37}]
via1 $x_rst $y_rst

proc tap {type x y} {
    set diff [expr {$type eq "nfet" ? "psd" : "nsd"}]
    set cont [expr {$type eq "nfet" ? "psc" : "nsc"}]
    square $diff $x $y 0.205
    square li $x $y 0.165
    square $cont $x $y 0.085
    mcon $x $y
}

# Places a row of devices in table order from x_start, bottom edge at y, with
# a tap at the start of each group of one type and body, at least every
# 12 um and at the row's end. Sources, drains and taps go to the tracks of
# sd_side, gates to those of gate_side; pins keep their height above y. With
# draw 0 only the pins are recorded. Returns the row's end and widest device.
proc place_row {devices y x_start contact sd_side gate_side draw} {
    global pins
    set x_next $x_start
    set group  ""
    set w_max  0
    set wells  {}
    set taps   {}
    foreach {name type w l drain gate source body} $devices {
        if {"$type $body" ne $group} {
            if {$group ne ""} {
                if {[lindex $group 0] eq "pfet"} { lset wells end 1 [expr {$x_last + 0.18}] }
                set x_next [expr {$x_next + ([lindex $group 0] eq "pfet" && $type eq "pfet" ? 1.4 : 0.3)}]
            }
            if {$type eq "pfet"} { lappend wells [list [expr {$x_next - 0.18}] 0] }
            set group "$type $body"
            set x_tap [expr {$x_next + 0.205}]
            lappend taps $type $body $x_tap
            set x_next [expr {$x_next + 0.68}]
        }
        set half [expr {$l / 2.0 + 0.29}]
        if {$x_next + 2 * $half - $x_tap > 12} {
            set x_tap [expr {$x_next + 0.205}]
            lappend taps $type $body $x_tap
            set x_next [expr {$x_next + 0.68}]
        }
        set x [expr {$x_next + $half}]
        if {$draw} { mos $name $type $w $l $x $y $contact }
        set w_max [expr {max($w_max, $w)}]
        lappend pins $sd_side $source [sd_left $x $l] [expr {$w / 2.0}] $sd_side $drain [sd_right $x $l] [expr {$w / 2.0}]
        lappend pins $gate_side $gate $x [expr {[gate_y $type $y $w $contact] - $y}]
        set x_last [expr {$x + $half}]
        set x_next [expr {$x_last + 0.27}]
    }
    lappend taps [lindex $group 0] [lindex $group 1] [expr {$x_next + 0.205}]
    set x_next [expr {$x_next + 0.68}]
    if {[lindex $group 0] eq "pfet"} { lset wells end 1 [expr {$x_next - 0.27 + 0.18}] }
    foreach {type body x_tap} $taps {
        if {$draw} { tap $type $x_tap [expr {$y + 0.21}] }
        lappend pins $sd_side $body $x_tap 0.21
    }
    if {$draw} {
        set low  [expr {$contact eq "bottom" ? 0.55 : 0.35}]
        set high [expr {$contact eq "bottom" ? 0.35 : 0.55}]
        foreach well $wells {
            rect nwell [lindex $well 0] [expr {$y - $low}] [lindex $well 1] [expr {$y + $w_max + $high}]
        }
    }
    return [list $x_next $w_max]
}

set main {}
set long {}
foreach {name type w l drain gate source body} $periphery {
    set device [list $name $type $w $l $drain $gate $source $body]
    if {$l >= $long_gate} { lappend long {*}$device } else { lappend main {*}$device }
}
set x_start [expr {$x_vss + 0.7}]
set pins {}
lassign [place_row $main $y_dev $x_start bottom upper lower 1] x_main w_max
lassign [place_row $long 0 $x_start top far far 0] x_long w_long

# A net on more than one side rises once, on metal1, where no riser of
# another net is near: down from one of its own source or drain contacts
# through the row, over a long device, or in a gap between groups. Risers of
# sensitive and fast nets keep apart from each other.
set risers [list $x_vddv vddv $x_vss vss]
foreach {side net x dy} $pins { lappend risers $x $net }
set x_end [expr {max($x_main, $x_long) + 2.0}]
set sides_of {}
foreach {side net x dy} $pins { dict lappend sides_of $net $side }
set joins {}
set loud_risers {}
foreach net [dict keys $sides_of] {
    set sides {}
    foreach side {lower upper far} {
        if {$side in [dict get $sides_of $net]} { lappend sides $side }
    }
    if {[llength $sides] < 2} { continue }
    set low 1e9; set high -1e9
    set candidates {}
    foreach {side2 net2 x2 dy2} $pins {
        if {$net2 ne $net} { continue }
        set low [expr {min($low, $x2)}]; set high [expr {max($high, $x2)}]
        if {$side2 eq "upper" && $dy2 ne ""} { lappend candidates $x2 }
    }
    for {set x $x_start} {$x < $x_end} {set x [expr {$x + 0.05}]} { lappend candidates $x }
    set centre [expr {($low + $high) / 2.0}]
    set loud [expr {[kind_of $net] ne "quiet"}]
    set best {}
    foreach x $candidates {
        set clear 1
        foreach {r owner} $risers {
            set gap [expr {abs($x - $r)}]
            if {$gap < 0.5 && ($owner ne $net || $gap > 0.001)} { set clear 0; break }
        }
        if {$loud} {
            foreach r $loud_risers { if {abs($x - $r) < 1.0} { set clear 0; break } }
        }
        if {$clear && ($best eq "" || abs($x - $centre) < abs($best - $centre))} { set best $x }
    }
    lappend risers $best $net
    if {$loud} { lappend loud_risers $best }
    lappend joins $net $best $sides
    foreach side $sides { lappend pins $side $net $best {} }
}
lappend pins upper vddv $x_vddv {} upper vss $x_vss {} lower rst $x_rst -

# tracks: left-edge packing, each side apart, with sensitive nets kept off
# the tracks beside each other and beside fast nets
array set span {}
foreach {side net x dy} $pins {
    set key "$side $net"
    if {![info exists span($key)]} { set span($key) [list $x $x] }
    set span($key) [list [expr {min([lindex $span($key) 0], $x)}] [expr {max([lindex $span($key) 1], $x)}]]
}

proc track_free {used index left right kind} {
    if {$index < [llength $used]} {
        foreach segment [lindex $used $index] {
            lassign $segment x1 x2
            if {$x1 < $right + 0.5 && $x2 > $left - 0.5} { return 0 }
        }
    }
    if {$kind eq "quiet"} { return 1 }
    foreach near [list [expr {$index - 1}] [expr {$index + 1}]] {
        if {$near < 0 || $near >= [llength $used]} { continue }
        foreach segment [lindex $used $near] {
            lassign $segment x1 x2 other
            if {$other eq "quiet" || ($other eq "fast" && $kind eq "fast")} { continue }
            if {$x1 < $right + 1.0 && $x2 > $left - 1.0} { return 0 }
        }
    }
    return 1
}

array set track {}
array set tracks {}
foreach side {upper lower far} {
    set order {}
    foreach key [array names span "$side *"] {
        set rank [lsearch -exact {sensitive fast quiet} [kind_of [lindex $key 1]]]
        lappend order [list $rank [lindex $span($key) 0] $key]
    }
    set used {}
    foreach item [lsort -integer -index 0 [lsort -real -index 1 $order]] {
        lassign $item rank left key
        set right [lindex $span($key) 1]
        set kind  [kind_of [lindex $key 1]]
        set index 0
        while {![track_free $used $index $left $right $kind]} { incr index }
        while {[llength $used] <= $index} { lappend used {} }
        lset used $index [concat [lindex $used $index] [list [list $left $right $kind]]]
        set track($key) $index
    }
    set tracks($side) [llength $used]
}

set y_upper [expr {$y_dev + $w_max + 0.6}]
set y_lower [expr {$y_dev - 1.0}]
set y_long  [expr {$y_upper + ($tracks(upper) - 1) * $track_pitch + 0.9}]
set y_far   [expr {$y_long + $w_long + 0.75}]
set row_y(upper) $y_dev
set row_y(lower) $y_dev
set row_y(far)   $y_long
proc track_y {side net} {
    global track y_upper y_lower y_far track_pitch
    set index $track($side $net)
    if {$side eq "upper"} { return [expr {$y_upper + $index * $track_pitch}] }
    if {$side eq "far"}   { return [expr {$y_far + $index * $track_pitch}] }
    return [expr {$y_lower - $index * $track_pitch}]
}

# the long devices, now that the upper tracks are known
set pins_kept $pins
place_row $long $y_long $x_start top far far 1
set pins $pins_kept

foreach {net x sides} $joins {
    set ys {}
    foreach side $sides { lappend ys [track_y $side $net] }
    rect m1 [expr {$x - 0.115}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.115}] [tcl::mathfunc::max {*}$ys]
}
rect m1 [expr {$x_vddv - 0.115}] [expr {min($y_ntap, [track_y upper vddv])}] [expr {$x_vddv + 0.115}] [expr {max($y_ntap + 0.37, [track_y upper vddv])}]
rect m1 [expr {$x_vss - 0.115}] $y_ptap [expr {$x_vss + 0.115}] [track_y upper vss]
rect m2 [expr {$x_rst - 0.16}] [track_y lower rst] [expr {$x_rst + 0.16}] $y_rst

# stubs and track extents
foreach {side net x dy} $pins {
    set yt [track_y $side $net]
    if {$dy eq "-"} { continue }
    if {$dy ne ""} {
        set y [expr {$row_y($side) + $dy}]
        mcon $x $y
        rect m1 [expr {$x - 0.115}] [expr {min($y, $yt)}] [expr {$x + 0.115}] [expr {max($y, $yt)}]
    }
    via1 $x $yt
}
foreach key [array names span] {
    lassign $key side net
    lassign $span($key) x1 x2
    set yt [track_y $side $net]
    rect m2 [expr {$x1 - 0.1}] [expr {$yt - 0.1}] [expr {$x2 + 0.1}] [expr {$yt + 0.1}]
}

# ports on the tracks
foreach {side net} {upper vdda upper vrep upper det_lo upper det_st lower supn1 lower supn2} {
    set x1 [lindex $span($side $net) 0]
    set yt [track_y $side $net]
    port_label $net m2 [expr {$x1 - 0.16}] [expr {$yt - 0.16}] [expr {$x1 + 0.16}] [expr {$yt + 0.16}]
}

# rail ports, at the left end
set x1 [expr {-$cap_width}]
port_label vss  m1 $x1 $y_ptap [expr {$x1 + 0.5}] [expr {$y_ptap + 0.37}]
port_label vddv m1 $x1 $y_ntap [expr {$x1 + 0.5}] [expr {$y_ntap + 0.37}]
port_label rst  m1 $x1 [expr {$y_rst - 0.115}] [expr {$x1 + 0.5}] [expr {$y_rst + 0.115}]
port_label wl   m1 $x1 [expr {$y_wl - 0.115}] [expr {$x1 + 0.5}] [expr {$y_wl + 0.115}]

select top cell
drc check
drc catchup
set errors [drc listall why]
foreach {rule boxes} $errors { puts "DRC: $rule ([llength $boxes]) [lrange $boxes 0 3]" }

file mkdir [file dirname $out_file]
gds write $out_file
quit -noprompt
