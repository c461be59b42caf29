# ------------------------------------------------------------------------------
# tk_core.tcl   Magic layout of the drawn row tk_core
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Header and detector devices
# ------------------------------------------------------------------------------
# Nets are those of tk_core; inner nets of the detectors carry a lo_ or st_
# prefix. A device longer than 2 um is drawn as series fingers, as in its
# schematic. xpb and xna are drawn as parallel copies (suffixes _a, _b, ...),
# which LVS merges.
#   name          type  w     l     drain      gate       source     body

set devices {
    hdr_xn0       nfet  1     0.15  vddv       rst        vss        vss
    hdr_xp1       pfet  0.42  1     vddv       supn1      vdda       vdda
    hdr_xp2       pfet  1.68  0.3   vddv       supn2      vdda       vdda

    lo_xpi_1      pfet  0.42  2     lo_idle    vrep       lo_pi_1    vdda
    lo_xpi_2      pfet  0.42  2     lo_pi_1    vrep       vdda       vdda
    lo_xni        nfet  0.84  0.5   lo_idle    vrep       vss        vss
    lo_xpbs_1     pfet  0.42  2     lo_bias    vss        lo_pbs_1   vdda
    lo_xpbs_2     pfet  0.42  2     lo_pbs_1   vss        lo_pbs_2   vdda
    lo_xpbs_3     pfet  0.42  2     lo_pbs_2   vss        lo_pbs_3   vdda
    lo_xpbs_4     pfet  0.42  2     lo_pbs_3   vss        lo_pbs_4   vdda
    lo_xpbs_5     pfet  0.42  2     lo_pbs_4   vss        lo_pbs_5   vdda
    lo_xpbs_6     pfet  0.42  2     lo_pbs_5   vss        lo_pbs_6   vdda
    lo_xpbs_7     pfet  0.42  2     lo_pbs_6   vss        lo_pbs_7   vdda
    lo_xpbs_8     pfet  0.42  2     lo_pbs_7   vss        vdda       vdda
    lo_xpen       pfet  0.42  0.15  lo_nm      lo_idle    lo_bias    vdda
    lo_xnm        nfet  0.42  2     lo_nm      lo_nm      lo_cut     vss
    lo_xnclr      nfet  0.42  0.15  lo_nm      lo_idle    vss        vss
    lo_xna_a      nfet  0.42  2     lo_g       lo_nm      lo_cut     vss
    lo_xna_b      nfet  0.42  2     lo_g       lo_nm      lo_cut     vss
    lo_xnb_1      nfet  0.42  2     lo_sense   lo_nm      lo_nb_1    vss
    lo_xnb_2      nfet  0.42  2     lo_nb_1    lo_nm      lo_nb_2    vss
    lo_xnb_3      nfet  0.42  2     lo_nb_2    lo_nm      lo_nb_3    vss
    lo_xnb_4      nfet  0.42  2     lo_nb_3    lo_nm      lo_cut     vss
    lo_xpsw       pfet  0.84  0.15  lo_top     lo_idle    vdda       vdda
    lo_xpa_1      pfet  1.26  1.75  lo_g       lo_g       lo_pa_1    vdda
    lo_xpa_2      pfet  1.26  1.75  lo_pa_1    lo_g       lo_pa_2    vdda
    lo_xpa_3      pfet  1.26  1.75  lo_pa_2    lo_g       lo_pa_3    vdda
    lo_xpa_4      pfet  1.26  1.75  lo_pa_3    lo_g       lo_top     vdda
    lo_xpb_a      pfet  1.68  1     lo_sense   lo_g       vrep       vdda
    lo_xpb_b      pfet  1.68  1     lo_sense   lo_g       vrep       vdda
    lo_xpb_c      pfet  1.68  1     lo_sense   lo_g       vrep       vdda
    lo_xpb_d      pfet  1.68  1     lo_sense   lo_g       vrep       vdda
    lo_xngr       nfet  0.42  0.15  lo_g       lo_idle    vss        vss
    lo_xcut       nfet  0.84  0.15  lo_cut     lo_outb    vss        vss
    lo_xpk        pfet  0.42  1     lo_sense   lo_outb    vdda       vdda
    lo_xnr        nfet  0.42  0.15  lo_sense   lo_idle    vss        vss
    lo_xpr1       pfet  0.42  0.15  lo_rearm   vrep       vdda       vdda
    lo_xpr2       pfet  0.42  0.15  lo_idle    lo_outb    lo_rearm   vdda
    lo_xp1        pfet  0.42  1     lo_outb    lo_sense   vdda       vdda
    lo_xn1        nfet  0.42  1     lo_outb    lo_sense   vss        vss
    lo_xp2        pfet  0.42  0.5   det_lo     lo_outb    vdda       vdda
    lo_xn2        nfet  0.42  0.5   det_lo     lo_outb    vss        vss

    st_xpi_1      pfet  0.42  2     st_idle    vrep       st_pi_1    vdda
    st_xpi_2      pfet  0.42  2     st_pi_1    vrep       vdda       vdda
    st_xni        nfet  0.84  0.5   st_idle    vrep       vss        vss
    st_xpbs1_1    pfet  0.42  2     st_mid     vss        st_pbs1_1  vdda
    st_xpbs1_2    pfet  0.42  2     st_pbs1_1  vss        st_pbs1_2  vdda
    st_xpbs1_3    pfet  0.42  2     st_pbs1_2  vss        st_pbs1_3  vdda
    st_xpbs1_4    pfet  0.42  2     st_pbs1_3  vss        st_pbs1_4  vdda
    st_xpbs1_5    pfet  0.42  2     st_pbs1_4  vss        st_pbs1_5  vdda
    st_xpbs1_6    pfet  0.42  2     st_pbs1_5  vss        st_pbs1_6  vdda
    st_xpbs1_7    pfet  0.42  2     st_pbs1_6  vss        st_pbs1_7  vdda
    st_xpbs1_8    pfet  0.42  2     st_pbs1_7  vss        vdda       vdda
    st_xpbs2_1    pfet  0.42  2     st_bias    vss        st_pbs2_1  vdda
    st_xpbs2_2    pfet  0.42  2     st_pbs2_1  vss        st_pbs2_2  vdda
    st_xpbs2_3    pfet  0.42  2     st_pbs2_2  vss        st_pbs2_3  vdda
    st_xpbs2_4    pfet  0.42  2     st_pbs2_3  vss        st_pbs2_4  vdda
    st_xpbs2_5    pfet  0.42  2     st_pbs2_4  vss        st_pbs2_5  vdda
    st_xpbs2_6    pfet  0.42  2     st_pbs2_5  vss        st_pbs2_6  vdda
    st_xpbs2_7    pfet  0.42  2     st_pbs2_6  vss        st_pbs2_7  vdda
    st_xpbs2_8    pfet  0.42  2     st_pbs2_7  vss        st_mid     vdda
    st_xpen       pfet  0.42  0.15  st_nm      st_idle    st_bias    vdda
    st_xnm        nfet  0.42  2     st_nm      st_nm      st_cut     vss
    st_xnclr      nfet  0.42  0.15  st_nm      st_idle    vss        vss
    st_xna_a      nfet  0.42  2     st_g       st_nm      st_cut     vss
    st_xna_b      nfet  0.42  2     st_g       st_nm      st_cut     vss
    st_xnb_1      nfet  0.42  2     st_sense   st_nm      st_nb_1    vss
    st_xnb_2      nfet  0.42  2     st_nb_1    st_nm      st_cut     vss
    st_xpsw       pfet  0.84  0.15  st_top     st_idle    vdda       vdda
    st_xpa        pfet  0.84  1     st_g       st_g       st_top     vdda
    st_xpb_a      pfet  1.68  1     st_sense   st_g       vrep       vdda
    st_xpb_b      pfet  1.68  1     st_sense   st_g       vrep       vdda
    st_xngr       nfet  0.42  0.15  st_g       st_idle    vss        vss
    st_xnfb       nfet  0.42  0.15  st_g       st_sense   st_cut     vss
    st_xcut       nfet  0.84  0.15  st_cut     st_outb    vss        vss
    st_xpk        pfet  0.42  1     st_sense   st_outb    vdda       vdda
    st_xnr        nfet  0.42  0.15  st_sense   st_idle    vss        vss
    st_xpr1       pfet  0.42  0.15  st_rearm   vrep       vdda       vdda
    st_xpr2       pfet  0.42  0.15  st_idle    st_outb    st_rearm   vdda
    st_xp1        pfet  0.42  1     st_outb    st_sense   vdda       vdda
    st_xn1        nfet  0.42  1     st_outb    st_sense   vss        vss
    st_xp2        pfet  0.42  0.5   det_st     st_outb    vdda       vdda
    st_xn2        nfet  0.42  0.5   det_st     st_outb    vss        vss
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
# One block beyond the end cap, in four device rows: nfets at the bottom over
# the vss tap rail, pfets above them with a channel for the gate contacts
# between, the vdda tap rail, and the bias rows on top. The header stands
# next to the row of cells, then tk_det_lo and tk_det_st, mirrored so that the
# devices on vrep meet in the middle. Coordinates are local to the block.

set block_x [expr {$row_end + $cap_width}]

# heights: rails, device rows, gate contact lines and the channel tracks
set level [dict create \
    vss   0.235 \
    rst   1.13  \
    gN    2.025 \
    t1    2.48  \
    t2    2.85  \
    t3    3.22  \
    t4    3.59  \
    t5    3.96  \
    gP    4.41  \
    vddv  4.695 \
    pl    4.94  \
    vr    6.12  \
    vdda  6.895 \
    b1    7.59  \
    gB    8.12  \
    b2    8.65  ]

# Nfets are aligned at their top edge, the rest at their bottom edge. Nb is
# the nfet row for a device with its gate contact below.
#   row  aligned  edge   gate contact
set rows {
    N    top      1.75   top
    Nb   top      1.75   bottom
    P    bottom   4.73   bottom
    B1   bottom   7.38   top
    B2   bottom   8.44   bottom
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# A strip is one diffusion: nets and devices alternate, and neighbouring
# devices share the net between them. x is the strip's left edge.
#   row  x      strip

set strips {
    N    0.50   {vss hdr_xn0 vddv}
    P    1.60   {vdda hdr_xp1 vddv}
    P    3.45   {vddv hdr_xp2 vdda}

    P    5.00   {lo_nm lo_xpen lo_bias}
    P    6.00   {vdda lo_xpsw lo_top}
    P    7.00   {lo_top lo_xpa_4 lo_pa_3 lo_xpa_3 lo_pa_2 lo_xpa_2 lo_pa_1 lo_xpa_1 lo_g}
    P    15.72  {vrep lo_xpb_a lo_sense lo_xpb_b vrep lo_xpb_c lo_sense lo_xpb_d vrep}
    P    21.60  {lo_sense lo_xpk vdda}
    P    23.60  {lo_outb lo_xp1 vdda lo_xp2 det_lo}
    P    26.60  {vdda lo_xpr1 lo_rearm}
    P    27.60  {lo_rearm lo_xpr2 lo_idle}
    P    28.60  {lo_idle lo_xpi_1 lo_pi_1 lo_xpi_2 vdda}
    N    4.00   {vss lo_xnclr lo_nm}
    N    5.00   {lo_nm lo_xnm lo_cut lo_xna_a lo_g lo_xna_b lo_cut lo_xnb_4 lo_nb_3 lo_xnb_3 lo_nb_2 lo_xnb_2 lo_nb_1 lo_xnb_1 lo_sense}
    N    21.60  {lo_sense lo_xnr vss}
    N    23.60  {lo_outb lo_xn1 vss lo_xn2 det_lo}
    N    26.60  {vss lo_xcut lo_cut}
    N    28.20  {vss lo_xngr lo_g}
    N    29.50  {vss lo_xni lo_idle}
    B1   5.00   {lo_bias lo_xpbs_1 lo_pbs_1 lo_xpbs_2 lo_pbs_2 lo_xpbs_3 lo_pbs_3 lo_xpbs_4 lo_pbs_4 lo_xpbs_5 lo_pbs_5 lo_xpbs_6 lo_pbs_6 lo_xpbs_7 lo_pbs_7 lo_xpbs_8 vdda}

    P    34.20  {vdda st_xpi_2 st_pi_1 st_xpi_1 st_idle}
    P    39.34  {st_idle st_xpr2 st_rearm}
    P    40.34  {st_rearm st_xpr1 vdda}
    P    41.50  {det_st st_xp2 vdda st_xp1 st_outb}
    P    44.20  {vdda st_xpk st_sense}
    P    46.60  {vrep st_xpb_a st_sense st_xpb_b vrep}
    P    49.74  {st_g st_xpa st_top}
    P    51.59  {st_top st_xpsw vdda}
    P    57.61  {st_bias st_xpen st_nm}
    N    37.00  {st_idle st_xni vss}
    N    38.50  {st_g st_xngr vss}
    N    39.80  {st_cut st_xcut vss}
    N    41.50  {det_st st_xn2 vss st_xn1 st_outb}
    Nb   44.49  {st_cut st_xnfb st_g}
    N    45.49  {st_sense st_xnr vss}
    N    46.60  {st_sense st_xnb_1 st_nb_1 st_xnb_2 st_cut st_xna_b st_g st_xna_a st_cut st_xnm st_nm}
    N    58.61  {st_nm st_xnclr vss}
    B1   39.73  {st_mid st_xpbs2_8 st_pbs2_7 st_xpbs2_7 st_pbs2_6 st_xpbs2_6 st_pbs2_5 st_xpbs2_5 st_pbs2_4 st_xpbs2_4 st_pbs2_3 st_xpbs2_3 st_pbs2_2 st_xpbs2_2 st_pbs2_1 st_xpbs2_1 st_bias}
    B2   39.73  {st_mid st_xpbs1_1 st_pbs1_1 st_xpbs1_2 st_pbs1_2 st_xpbs1_3 st_pbs1_3 st_xpbs1_4 st_pbs1_4 st_xpbs1_5 st_pbs1_5 st_xpbs1_6 st_pbs1_6 st_xpbs1_7 st_pbs1_7 st_xpbs1_8 vdda}
}

set block_end 60.0

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
# Each wire is a path of points on one layer, each segment horizontal or
# vertical. A point is a pin (device.d, .s or .g), a number, or x@y, where x
# is a pin or a number, y a height from level, a pin or a number, and either
# may carry an offset (lo_xnr.s+0.3). A prefix adds a contact at that point:
# c: li to metal1, v: metal1 to metal2, cv: both.
# Horizontal runs in the channel are metal2 on the tracks t1 to t5. Gate
# contacts of minimum-length devices are moved aside on local interconnect
# before a contact, because a riser beside the gate would be too close to
# the riser of its own source or drain.

set wires {
    # header
    li  {hdr_xn0.s hdr_xn0.s@vss}
    li  {hdr_xn0.g 0.3@gN}
    m1  {c:0.3@gN 0.3@rst 0@rst}
    m1  {c:hdr_xn0.d hdr_xn0.d@vddv}
    li  {hdr_xp1.s hdr_xp1.s@vdda}
    li  {hdr_xp2.s hdr_xp2.s@vdda}
    li  {hdr_xp1.g hdr_xp1.g@t5}
    li  {hdr_xp2.g hdr_xp2.g@t5}

    # tk_det_lo: mirror and bias
    li  {lo_xnm.g lo_xnb_1.g}
    m1  {c:lo_xpen.d c:lo_xnm.d}
    m1  {lo_xnm.d@gN c:lo_xnm.g-0.6}
    li  {lo_xpen.s lo_xpen.s@5.6}
    m2  {cv:lo_xpen.s@5.6 lo_xpen.s@b1 cv:lo_xpbs_1.d}
    li  {lo_xpbs_1.g lo_xpbs_8.g}
    li  {lo_xpbs_8.s lo_xpbs_8.s@vdda}

    # tk_det_lo: idle
    li  {lo_xpen.g lo_xpsw.g}
    m1  {c:lo_xpen.g+0.5 lo_xpen.g+0.5@t1}
    li  {lo_xnr.g lo_xnr.s+0.3@gN}
    m1  {c:lo_xnr.s+0.3@gN lo_xnr.s+0.3@t1}
    li  {lo_xngr.g lo_xpr2.d@gN}
    m1  {c:lo_xpr2.d@gN c:lo_xpr2.d}
    li  {lo_xpr2.d lo_xpi_1.d}
    m1  {c:lo_xni.d lo_xni.d@t1}
    li  {lo_xnclr.d lo_xnm.d}
    li  {lo_xnclr.g lo_xnclr.g-0.45@gN}
    m1  {c:lo_xnclr.g-0.45@gN lo_xnclr.g-0.45@t1}
    m2  {v:lo_xnclr.g-0.45@t1 v:lo_xpen.g+0.5@t1 v:lo_xnr.s+0.3@t1 v:lo_xpr2.d@t1 v:lo_xni.d@t1}

    # tk_det_lo: cut
    m1  {c:lo_xnm.s lo_xnm.s@t2}
    m1  {c:lo_xna_b.s lo_xna_b.s@t2}
    m1  {c:lo_xcut.d lo_xcut.d@t2}
    m2  {v:lo_xnm.s@t2 v:lo_xna_b.s@t2 v:lo_xcut.d@t2}

    # tk_det_lo: sense
    m1  {c:lo_xpb_a.d@pl c:lo_xpb_c.d@pl c:lo_xpk.d}
    m1  {c:lo_xpk.d c:lo_xnr.d}
    m1  {c:lo_xnb_1.d lo_xnr.d}
    li  {lo_xp1.g lo_xn1.g}
    m2  {v:lo_xpk.d@t3 cv:lo_xp1.g@t3}

    # tk_det_lo: g
    li  {lo_xpa_4.g lo_xpb_d.g}
    m1  {c:lo_xna_a.d c:lo_xna_a.d@gP}
    m1  {c:lo_xpa_1.d c:lo_xpa_1.d@gP}
    m1  {c:lo_xngr.d lo_xngr.d@t4}
    m2  {v:lo_xngr.d@t4 v:lo_xpb_d.g@t4}
    m1  {lo_xpb_d.g@t4 c:lo_xpb_d.g}

    # tk_det_lo: outb, top, rearm and the output
    m1  {c:lo_xp1.d c:lo_xn1.d}
    li  {lo_xp2.g lo_xn2.g}
    m1  {c:lo_xpk.g+0.45 lo_xpk.g+0.45@t5}
    li  {lo_xcut.g lo_xcut.g-0.45@gN}
    m1  {c:lo_xcut.g-0.45@gN lo_xcut.g-0.45@t5}
    li  {lo_xpr2.g lo_xpr2.g-0.5@gP}
    m1  {c:lo_xpr2.g-0.5@gP lo_xpr2.g-0.5@t5}
    m2  {v:lo_xpk.g+0.45@t5 v:lo_xp1.d@t5 cv:lo_xp2.g@t5 v:lo_xcut.g-0.45@t5 v:lo_xpr2.g-0.5@t5}
    li  {lo_xpsw.d@pl lo_xpa_4.s@pl}
    li  {lo_xpr1.d lo_xpr2.s}
    m1  {c:lo_xp2.d c:lo_xn2.d}

    # tk_det_lo: vdda and vss
    li  {lo_xpsw.s lo_xpsw.s@vdda}
    li  {lo_xpk.s lo_xpk.s@vdda}
    li  {lo_xp1.s lo_xp1.s@vdda}
    li  {lo_xpr1.s lo_xpr1.s@vdda}
    li  {lo_xpi_2.s lo_xpi_2.s@vdda}
    li  {lo_xnr.s lo_xnr.s@vss}
    li  {lo_xn1.s lo_xn1.s@vss}
    li  {lo_xcut.s lo_xcut.s@vss}
    li  {lo_xngr.s lo_xngr.s@vss}
    li  {lo_xni.s lo_xni.s@vss}
    li  {lo_xnclr.s lo_xnclr.s@vss}

    # tk_det_st: mirror and bias
    li  {st_xnb_1.g st_xnm.g}
    m1  {c:st_xpen.d c:st_xnm.d}
    m1  {st_xnm.d@gN c:st_xnm.g+0.6}
    li  {st_xpen.s st_xpen.s@5.6}
    m2  {cv:st_xpen.s@5.6 st_xpen.s@b1 cv:st_xpbs2_1.d}
    m1  {c:st_xpbs2_8.s c:st_xpbs1_1.d}
    li  {st_xpbs2_8.g st_xpbs2_1.g}
    m1  {c:st_xpbs1_8.s st_xpbs1_8.s+0.4@b2 st_xpbs1_8.s+0.4@vdda}

    # tk_det_st: idle
    li  {st_xpsw.g st_xpen.g}
    m1  {c:st_xpsw.g+0.6 st_xpsw.g+0.6@t1}
    m1  {c:st_xni.d st_xni.d@t1}
    li  {st_xngr.g st_xpr2.d@gN}
    m1  {c:st_xpr2.d@gN c:st_xpr2.d}
    li  {st_xpi_1.d st_xpr2.d}
    li  {st_xnr.g st_xnr.s+0.3@gN}
    m1  {c:st_xnr.s+0.3@gN st_xnr.s+0.3@t1}
    li  {st_xnm.d st_xnclr.d}
    li  {st_xnclr.g st_xnclr.g+0.45@gN}
    m1  {c:st_xnclr.g+0.45@gN st_xnclr.g+0.45@t1}
    m2  {v:st_xni.d@t1 v:st_xpr2.d@t1 v:st_xnr.s+0.3@t1 v:st_xpsw.g+0.6@t1 v:st_xnclr.g+0.45@t1}

    # tk_det_st: cut
    m1  {c:st_xcut.d st_xcut.d@t2}
    m1  {c:st_xnfb.s st_xnfb.s@t2}
    m1  {c:st_xnb_2.s st_xnb_2.s@t2}
    m1  {c:st_xnm.s st_xnm.s@t2}
    m2  {v:st_xcut.d@t2 v:st_xnfb.s@t2 v:st_xnb_2.s@t2 v:st_xnm.s@t2}

    # tk_det_st: sense
    m1  {c:st_xpb_a.d@pl c:st_xpk.d}
    m1  {c:st_xpk.d c:st_xnr.d}
    m1  {c:st_xnb_1.d st_xnr.d}
    li  {st_xnr.d st_xnr.d@st_xnfb.g st_xnfb.g}
    li  {st_xp1.g st_xn1.g}
    m2  {v:st_xpk.d@t3 cv:st_xp1.g@t3}

    # tk_det_st: g
    li  {st_xpb_a.g st_xpa.g}
    m1  {c:st_xpa.d c:st_xpa.d@gP}
    m1  {c:st_xngr.d st_xngr.d@t4}
    m1  {c:st_xnfb.d st_xnfb.d@t4}
    m1  {c:st_xna_a.d st_xna_a.d@t4}
    m1  {st_xpa.g+0.3@t4 c:st_xpa.g+0.3}
    m2  {v:st_xngr.d@t4 v:st_xnfb.d@t4 v:st_xpa.g+0.3@t4 v:st_xna_a.d@t4}

    # tk_det_st: outb, top, rearm and the output
    m1  {c:st_xp1.d c:st_xn1.d}
    li  {st_xp2.g st_xn2.g}
    m1  {c:st_xpk.g-0.41 st_xpk.g-0.41@t5}
    li  {st_xpr2.g st_xpr2.g+0.5@gP}
    m1  {c:st_xpr2.g+0.5@gP st_xpr2.g+0.5@t5}
    li  {st_xcut.g st_xcut.g+0.6@gN}
    m1  {c:st_xcut.g+0.6@gN st_xcut.g+0.6@t5}
    m2  {v:st_xpr2.g+0.5@t5 v:st_xcut.g+0.6@t5 cv:st_xp2.g@t5 v:st_xp1.d@t5 v:st_xpk.g-0.41@t5}
    li  {st_xpa.s@pl st_xpsw.d@pl}
    li  {st_xpr2.s st_xpr1.d}
    m1  {c:st_xp2.d c:st_xn2.d}

    # tk_det_st: vdda and vss
    li  {st_xpi_2.s st_xpi_2.s@vdda}
    li  {st_xpr1.s st_xpr1.s@vdda}
    li  {st_xp1.s st_xp1.s@vdda}
    li  {st_xpk.s st_xpk.s@vdda}
    li  {st_xpsw.s st_xpsw.s@vdda}
    li  {st_xni.s st_xni.s@vss}
    li  {st_xngr.s st_xngr.s@vss}
    li  {st_xcut.s st_xcut.s@vss}
    li  {st_xn1.s st_xn1.s@vss}
    li  {st_xnr.s st_xnr.s@vss}
    li  {st_xnclr.s st_xnclr.s@vss}

    # vrep: both detectors' xpb sources, the enable gates and the re-arm gates
    li  {lo_xpi_1.g lo_xpi_2.g}
    m1  {c:lo_xni.g c:lo_xni.g@gP lo_xni.g@vr}
    m1  {c:lo_xpr1.g lo_xpr1.g@vr}
    li  {st_xpi_2.g st_xpi_1.g}
    m1  {c:st_xni.g c:st_xni.g@gP st_xni.g@vr}
    m1  {c:st_xpr1.g st_xpr1.g@vr}
    m2  {cv:lo_xpb_a.s@vr cv:lo_xpb_b.s@vr cv:lo_xpb_d.s@vr v:lo_xpr1.g@vr v:lo_xni.g@vr v:st_xni.g@vr v:st_xpr1.g@vr cv:st_xpb_a.s@vr cv:st_xpb_b.s@vr}

    # bias gates to vss, down the left edge of the block
    li  {lo_xpbs_8.g st_xpbs2_8.g}
    li  {lo_xpbs_1.g 3.3@gB}
    m2  {cv:3.3@gB v:3.3@vss}
}

# ------------------------------------------------------------------------------
# Drawing the block
# ------------------------------------------------------------------------------

load tk_core

array set device {}
foreach {name type w l drain gate source body} $devices {
    set device($name) [list $type $w $l $drain $gate $source $body]
}
array set row_of {}
foreach {row side edge contact} $rows { set row_of($row) [list $side $edge $contact] }

# Places one strip and records the pins of its devices. Each device's
# source and drain must be the nets on either side of it.
array set pin {}
proc place_strip {row x_left items} {
    global device row_of pin block_x
    lassign $row_of($row) side edge contact
    set x $x_left
    for {set k 1} {$k < [llength $items]} {incr k 2} {
        set left  [lindex $items [expr {$k - 1}]]
        set name  [lindex $items $k]
        set right [lindex $items [expr {$k + 1}]]
        lassign $device($name) type w l drain gate source body
        if {$left eq $drain && $right eq $source} {
            set pins {d s}
        } elseif {$left eq $source && $right eq $drain} {
            set pins {s d}
        } else {
            error "$name stands between $left and $right, not $drain and $source"
        }
        if {$body ne [expr {$type eq "nfet" ? "vss" : "vdda"}]} { error "$name has its body on $body" }
        set y [expr {$side eq "top" ? $edge - $w : $edge}]
        set xc [expr {$x + 0.29 + $l / 2.0}]
        mos $name $type $w $l [expr {$block_x + $xc}] $y $contact
        set pin($name.[lindex $pins 0]) [list [expr {$x + 0.145}] [expr {$y + $w / 2.0}]]
        set pin($name.[lindex $pins 1]) [list [expr {$x + $l + 0.435}] [expr {$y + $w / 2.0}]]
        set pin($name.g) [list $xc [gate_y $type $y $w $contact]]
        set x [expr {$x + $l + 0.29}]
    }
}

foreach {row x items} $strips { place_strip $row $x $items }

# one coordinate of a point: a number, a pin or a level, with an offset
proc coordinate {text axis} {
    global pin level
    if {[string is double -strict $text]} { return $text }
    if {![regexp {^([A-Za-z][A-Za-z0-9_.]*?)([+-][0-9.]+)?$} $text -> base offset]} { error "bad point $text" }
    if {$offset eq ""} { set offset 0 }
    if {[info exists pin($base)]} {
        set value [lindex $pin($base) [expr {$axis eq "x" ? 0 : 1}]]
    } elseif {$axis eq "y" && [dict exists $level $base]} {
        set value [dict get $level $base]
    } else {
        error "unknown pin or level $base"
    }
    return [expr {$value + $offset}]
}

proc resolve {text} {
    if {[regexp {^(.*)@(.*)$} $text -> a b]} {
        return [list [coordinate $a x] [coordinate $b y]]
    }
    regsub {[+-][0-9.]+$} $text "" base
    return [list [coordinate $text x] [coordinate $base y]]
}

set half_width [dict create li 0.085 m1 0.07 m2 0.07]

proc wire {layer points} {
    global block_x half_width
    set hw [dict get $half_width $layer]
    set last {}
    foreach item $points {
        set mark ""
        regexp {^(cv|c|v):(.*)$} $item -> mark item
        lassign [resolve $item] x y
        set x [expr {$x + $block_x}]
        if {$mark eq "c" || $mark eq "cv"} { mcon $x $y }
        if {$mark eq "v" || $mark eq "cv"} { via1 $x $y }
        if {$last ne ""} {
            lassign $last x0 y0
            if {abs($x - $x0) > 1e-6 && abs($y - $y0) > 1e-6} { error "diagonal segment to $item" }
            rect $layer [expr {min($x, $x0) - $hw}] [expr {min($y, $y0) - $hw}] [expr {max($x, $x0) + $hw}] [expr {max($y, $y0) + $hw}]
        }
        set last [list $x $y]
    }
}

foreach {layer points} [regsub -all -line {^\s*#.*$} $wires ""] { wire $layer $points }

# rails: vss taps under the nfets, vdda taps between the pfets and the bias
# rows, one n-well over the pfets and bias rows
set x0 $block_x
set x9 [expr {$block_x + $block_end}]
set y_vdda [dict get $level vdda]
rect psd [expr {$x0 - 0.2}] $y_ptap [expr {$x9 - 0.3}] [expr {$y_ptap + 0.37}]
rect li  $x0 [expr {$y_ptap + 0.02}] [expr {$x9 - 0.3}] [expr {$y_ptap + 0.35}]
rect m1  $x0 $y_ptap [expr {$x9 - 0.3}] [expr {$y_ptap + 0.37}]
rect nwell [expr {$x0 + 1.3}] [expr {[dict get $level pl] - 0.71}] $x9 [expr {[dict get $level b2] + 0.52}]
rect nsd [expr {$x0 + 1.6}] [expr {$y_vdda - 0.185}] [expr {$x9 - 0.3}] [expr {$y_vdda + 0.185}]
rect li  [expr {$x0 + 1.6}] [expr {$y_vdda - 0.165}] [expr {$x9 - 0.3}] [expr {$y_vdda + 0.165}]
rect m1  [expr {$x0 + 1.6}] [expr {$y_vdda - 0.185}] [expr {$x9 - 0.3}] [expr {$y_vdda + 0.185}]
for {set x [expr {$x0 + 0.3}]} {$x < $x9 - 0.6} {set x [expr {$x + 1.0}]} {
    set inside [expr {$x + 0.5 < $x9 - 0.6}]
    square psc $x [expr {$y_ptap + 0.185}] 0.085
    if {$inside} { mcon [expr {$x + 0.5}] [expr {$y_ptap + 0.185}] }
    if {$x > $x0 + 1.8} {
        square nsc $x $y_vdda 0.085
        if {$inside} { mcon [expr {$x + 0.5}] $y_vdda }
    }
}

# vddv from the row's rail to the header drains, rst from the row's rail
rect m1 $row_end $y_ntap [expr {$block_x + [lindex $pin(hdr_xp2.d) 0] + 0.145}] [expr {$y_ntap + 0.37}]
mcon [expr {$block_x + [lindex $pin(hdr_xp1.d) 0]}] [expr {$y_ntap + 0.33}]
mcon [expr {$block_x + [lindex $pin(hdr_xp2.d) 0]}] [expr {$y_ntap + 0.33}]
rect m1 $row_end [expr {$y_rst - 0.115}] [expr {$block_x + 0.37}] [expr {$y_rst + 0.115}]

# ports on the periphery
proc pin_port {name layer at} {
    global block_x
    set mark ""
    regexp {^(c):(.*)$} $at -> mark at
    lassign [resolve $at] x y
    set x [expr {$x + $block_x}]
    if {$mark eq "c"} { mcon $x $y }
    port_label $name $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
}
pin_port supn1  m1 c:hdr_xp1.g@t5
pin_port supn2  m1 c:hdr_xp2.g@t5
pin_port det_lo m1 lo_xn2.d@t3
pin_port det_st m1 st_xn2.d@t3
port_label vrep m2 [expr {$block_x + [lindex $pin(lo_xpb_a.s) 0] - 0.07}] [expr {[dict get $level vr] - 0.07}] [expr {$block_x + [lindex $pin(lo_xpb_a.s) 0] + 0.07}] [expr {[dict get $level vr] + 0.07}]
port_label vdda m1 [expr {$x0 + 1.6}] [expr {$y_vdda - 0.185}] [expr {$x0 + 2.1}] [expr {$y_vdda + 0.185}]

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
foreach {rule boxes} $errors {
    set where {}
    foreach b [lrange $boxes 0 5] { lappend where [lmap v $b {format %.3f [expr {$v * 0.005}]}] }
    puts "DRC: $rule ([llength $boxes]) $where"
}

file mkdir [file dirname $out_file]
gds write $out_file
quit -noprompt
