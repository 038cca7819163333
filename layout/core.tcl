# HELPERS
# Coordinates in um, snapped to the 5 nm grid.
snap internal

proc um {v} { return [expr {round($v * 200)}] }

# Place a kit device with its bounding box's lower-left corner at (x, y); returns its bbox in um.
proc place {device name x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set b [box values]
    select clear
    return [list [expr {[lindex $b 0] / 200.0}] [expr {[lindex $b 1] / 200.0}] [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 1 0 0 0 c $layer
    port make
}

proc draw_csa {x0 y0} {
    set xc [expr {$x0 + 47.0}]
    set xr [expr {$xc + 50.5}]
    set y1 [expr {$y0 + 4.4}]
    set y2 [expr {$y1 + 12.51}]
    set y3 [expr {$y2 + 9.66}]
    set y4 [expr {$y3 + 8.81}]
    set y5 [expr {$y4 + 7.91}]
    set yt1 [expr {$y5 + 8.81}]
    set yt2 [expr {$yt1 + 25.66}]
    set ytop [expr {$yt2 + 23.66}]

    # Right channel: vcasp, vcasn, vbp, vss
    set xp [expr {$xc + 44.6}]
    set xn [expr {$xc + 45.9}]
    set xb [expr {$xc + 47.2}]
    set xs [expr {$xc + 48.5}]

    # INPUT ROW: M1 halves around the vref replica
    set nmos sky130_fd_pr__nfet_01v8_lvt
    set m1a [expr {$xc - 34.89}]
    set m1b [expr {$xc + 2.15}]
    set m17 [expr {$xc - 2.15}]
    place $nmos csa_m1a $m1a $y1 w 8.75 l 0.5 nf 40 guard 1 topc 0 botc 1 viagt 100
    place $nmos csa_m17 $m17 $y1 w 8.75 l 0.5 nf 4 guard 1 topc 1 botc 0 viagb 100
    place $nmos csa_m1b $m1b $y1 w 8.75 l 0.5 nf 40 guard 1 topc 0 botc 1 viagt 100
    # Every via on a device strip gets its own metal1 landing here, because
    # via1 enclosure is checked within one cell and the strips are only 0.23 um wide.
    foreach x [list $m1a $m1b] {
        for {set k 0} {$k <= 40} {incr k} {
            set sx [expr {$x + 0.57 + $k * 0.79}]
            if {$k % 2 == 0} {
                rect metal1 [expr {$sx - 0.115}] [expr {$y1 + 9.4}] [expr {$sx + 0.115}] [expr {$y1 + 10.01}]
            } else {
                rect metal1 [expr {$sx - 0.13}] [expr {$y1 + 4.94}] [expr {$sx + 0.13}] [expr {$y1 + 9.36}]
                rect via1 [expr {$sx - 0.13}] [expr {$y1 + 5.0}] [expr {$sx + 0.13}] [expr {$y1 + 9.3}]
            }
        }
        rect metal2 [expr {$x + 1.0}] [expr {$y1 + 4.9}] [expr {$x + 31.8}] [expr {$y1 + 9.4}]
        rect metal1 [expr {$x + 0.735}] [expr {$y0 + 3.0}] [expr {$x + 32.005}] [expr {$y1 + 0.625}]
    }
    rect metal1 [expr {$x0 + 3.0}] [expr {$y0 + 3.0}] [expr {$m1b + 32.005}] [expr {$y0 + 3.8}]

    # M17: sources down to its own ring, gate up to vref
    for {set k 0} {$k <= 4} {incr k} {
        set sx [expr {$m17 + 0.57 + $k * 0.79}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$sx - 0.115}] $y1 [expr {$sx + 0.115}] [expr {$y1 + 0.6}]
        } else {
            rect metal1 [expr {$sx - 0.13}] [expr {$y1 + 1.44}] [expr {$sx + 0.13}] [expr {$y1 + 8.56}]
            rect via1 [expr {$sx - 0.13}] [expr {$y1 + 1.5}] [expr {$sx + 0.13}] [expr {$y1 + 8.5}]
        }
    }
    rect metal2 [expr {$xc - 1.0}] [expr {$y1 + 1.4}] [expr {$xc + 1.0}] [expr {$y1 + 8.6}]
    rect metal1 [expr {$m17 + 0.735}] [expr {$y1 + 9.385}] [expr {$m17 + 3.565}] [expr {$y1 + 10.8}]
    rect metal1 [expr {$xc - 0.3}] [expr {$y1 + 10.6}] [expr {$xc + 0.3}] [expr {$y2 + 0.6}]

    # M17 source tie to the bottom rail
    rect metal1 [expr {$xc - 0.9}] [expr {$y1 - 0.3}] [expr {$xc + 0.9}] [expr {$y1 + 0.2}]
    rect via1 [expr {$xc - 0.8}] [expr {$y1 - 0.25}] [expr {$xc + 0.8}] [expr {$y1 + 0.1}]
    rect metal2 [expr {$xc - 0.9}] [expr {$y0 + 1.0}] [expr {$xc + 0.9}] [expr {$y1 + 0.2}]
    rect via1 [expr {$xc - 0.7}] [expr {$y0 + 1.2}] [expr {$xc + 0.7}] [expr {$y0 + 2.2}]

    # VSS RAILS
    rect metal1 $x0 $y0 $xr [expr {$y0 + 2.5}]
    rect metal1 $x0 $y0 [expr {$x0 + 2.2}] [expr {$y2 + 0.115}]
    rect metal1 $x0 [expr {$y1 + 9.895}] [expr {$xc - 1.9}] [expr {$y2 + 0.115}]
    rect metal1 [expr {$xc + 1.9}] [expr {$y1 + 9.895}] $xr [expr {$y2 + 0.115}]
    rect metal2 $xs $y0 $xr $ytop
    rect via1 [expr {$xs + 0.2}] [expr {$y0 + 0.3}] [expr {$xr - 0.2}] [expr {$y0 + 2.2}]
    rect via1 [expr {$xs + 0.2}] [expr {$y1 + 10.2}] [expr {$xr - 0.2}] [expr {$y2 - 0.2}]

    # in pin stub
    rect via1 [expr {$x0 + 3.1}] [expr {$y0 + 3.1}] [expr {$x0 + 3.9}] [expr {$y0 + 3.7}]
    rect metal2 $x0 [expr {$y0 + 3.0}] [expr {$x0 + 4.0}] [expr {$y0 + 3.8}]

    # vref via stack and trunk
    rect via1 [expr {$xc - 0.2}] [expr {$y1 + 11.0}] [expr {$xc + 0.2}] [expr {$y1 + 11.4}]
    rect metal2 [expr {$xc - 0.25}] [expr {$y1 + 10.9}] [expr {$xc + 0.25}] [expr {$y1 + 12.2}]
    rect via2 [expr {$xc - 0.2}] [expr {$y1 + 11.7}] [expr {$xc + 0.2}] [expr {$y1 + 12.1}]
    rect metal3 [expr {$xc - 0.3}] [expr {$y1 + 11.6}] [expr {$xc + 0.3}] [expr {$y3 + 2.35}]
    rect metal3 [expr {$xc - 0.3}] [expr {$y1 + 11.6}] $xr [expr {$y1 + 12.2}]

    # casc halves joined over M17
    rect metal3 [expr {$xc - 5.6}] [expr {$y1 + 5.9}] [expr {$xc + 5.6}] [expr {$y1 + 8.1}]
    rect via2 [expr {$xc - 5.5}] [expr {$y1 + 6.0}] [expr {$xc - 3.5}] [expr {$y1 + 8.0}]
    rect via2 [expr {$xc + 3.5}] [expr {$y1 + 6.0}] [expr {$xc + 5.5}] [expr {$y1 + 8.0}]

    # cascr between M17 and M18
    rect metal2 [expr {$xc - 1.0}] [expr {$y1 + 8.6}] [expr {$xc - 0.58}] [expr {$y2 + 0.6}]
    rect metal2 [expr {$xc + 0.58}] [expr {$y1 + 8.6}] [expr {$xc + 1.0}] [expr {$y2 + 0.6}]

    # CASCODE ROW: M2 halves around M18
    set m2a [expr {$xc - 18.3}]
    set m2b [expr {$xc + 1.36}]
    set m18 [expr {$xc - 1.36}]
    place $nmos csa_m2a $m2a $y2 w 5 l 0.5 nf 20 guard 1 topc 1 botc 0 viagb 100
    place $nmos csa_m18 $m18 $y2 w 5 l 0.5 nf 2 guard 1 topc 1 botc 0
    place $nmos csa_m2b $m2b $y2 w 5 l 0.5 nf 20 guard 1 topc 1 botc 0 viagb 100
    foreach x [list $m2a $m2b] {
        for {set k 0} {$k <= 20} {incr k} {
            set sx [expr {$x + 0.57 + $k * 0.79}]
            if {$k % 2 == 0} {
                rect metal1 [expr {$sx - 0.13}] [expr {$y2 + 0.64}] [expr {$sx + 0.13}] [expr {$y2 + 2.46}]
                rect via1 [expr {$sx - 0.13}] [expr {$y2 + 0.7}] [expr {$sx + 0.13}] [expr {$y2 + 2.4}]
            } else {
                rect metal1 [expr {$sx - 0.13}] [expr {$y2 + 3.04}] [expr {$sx + 0.13}] [expr {$y2 + 5.36}]
                rect via1 [expr {$sx - 0.13}] [expr {$y2 + 3.1}] [expr {$sx + 0.13}] [expr {$y2 + 5.3}]
            }
        }
        rect metal2 [expr {$x + 0.3}] [expr {$y1 + 4.9}] [expr {$x + 16.64}] [expr {$y2 + 2.5}]
        rect metal2 [expr {$x + 1.0}] [expr {$y2 + 3.0}] [expr {$x + 15.94}] [expr {$y3 + 3.1}]
    }
    foreach k {0 2} {
        set sx [expr {$m18 + 0.57 + $k * 0.79}]
        rect metal1 [expr {$sx - 0.13}] [expr {$y2 + 0.64}] [expr {$sx + 0.13}] [expr {$y2 + 2.46}]
        rect via1 [expr {$sx - 0.13}] [expr {$y2 + 0.7}] [expr {$sx + 0.13}] [expr {$y2 + 2.4}]
    }
    rect metal2 [expr {$xc - 1.0}] [expr {$y2 + 0.6}] [expr {$xc + 1.0}] [expr {$y2 + 2.5}]

    # out plate and pin stub
    rect metal2 [expr {$m2a + 1.0}] [expr {$y2 + 6.6}] [expr {$m2b + 15.94}] [expr {$y3 - 0.6}]
    rect metal2 $x0 [expr {$y2 + 6.6}] [expr {$m2a + 1.0}] [expr {$y3 - 0.6}]

    # vcasn gate bar
    rect metal1 [expr {$m2a + 0.735}] [expr {$y2 + 5.635}] [expr {$m2b + 16.205}] [expr {$y2 + 7.0}]
    rect metal1 [expr {$m2b + 15.0}] [expr {$y2 + 6.3}] [expr {$xn + 0.8}] [expr {$y2 + 7.0}]
    rect via1 [expr {$xn + 0.1}] [expr {$y2 + 6.35}] [expr {$xn + 0.7}] [expr {$y2 + 6.95}]
    rect via2 [expr {$xn + 0.1}] [expr {$y2 + 6.35}] [expr {$xn + 0.7}] [expr {$y2 + 6.95}]
    rect metal3 $xn [expr {$y2 + 6.3}] $xr [expr {$y2 + 7.0}]
    rect metal2 $xn [expr {$y2 + 6.3}] [expr {$xn + 0.8}] [expr {$yt2 - 0.7}]

    # CASCODE PMOS ROW: M3 halves around M19
    set pmos sky130_fd_pr__pfet_01v8_lvt
    place $pmos csa_m3a $m2a $y3 w 5 l 0.5 nf 20 guard 1 topc 0 botc 1 viagt 100
    place $pmos csa_m19 $m18 $y3 w 5 l 0.5 nf 2 guard 1 topc 0 botc 1
    place $pmos csa_m3b $m2b $y3 w 5 l 0.5 nf 20 guard 1 topc 0 botc 1 viagt 100
    foreach x [list $m2a $m2b] {
        for {set k 0} {$k <= 20} {incr k} {
            set sx [expr {$x + 0.57 + $k * 0.79}]
            if {$k % 2 == 1} {
                rect metal1 [expr {$sx - 0.13}] [expr {$y3 + 0.94}] [expr {$sx + 0.13}] [expr {$y3 + 3.06}]
                rect via1 [expr {$sx - 0.13}] [expr {$y3 + 1.0}] [expr {$sx + 0.13}] [expr {$y3 + 3.0}]
            } else {
                rect metal1 [expr {$sx - 0.13}] [expr {$y3 + 3.64}] [expr {$sx + 0.13}] [expr {$y3 + 5.76}]
                rect via1 [expr {$sx - 0.13}] [expr {$y3 + 3.7}] [expr {$sx + 0.13}] [expr {$y3 + 5.7}]
            }
        }
        rect metal2 [expr {$x + 0.3}] [expr {$y3 + 3.6}] [expr {$x + 16.64}] [expr {$y4 + 5.3}]
    }

    # M19: vref down the middle strip, ib_ref out on met3
    rect metal1 [expr {$xc - 0.13}] [expr {$y3 + 0.94}] [expr {$xc + 0.13}] [expr {$y3 + 1.56}]
    rect via1 [expr {$xc - 0.13}] [expr {$y3 + 1.0}] [expr {$xc + 0.13}] [expr {$y3 + 1.5}]
    rect metal2 [expr {$xc - 0.25}] [expr {$y3 + 0.9}] [expr {$xc + 0.25}] [expr {$y3 + 2.35}]
    rect via2 [expr {$xc - 0.2}] [expr {$y3 + 1.85}] [expr {$xc + 0.2}] [expr {$y3 + 2.25}]
    foreach k {0 2} {
        set sx [expr {$m18 + 0.57 + $k * 0.79}]
        rect metal1 [expr {$sx - 0.13}] [expr {$y3 + 3.64}] [expr {$sx + 0.13}] [expr {$y3 + 5.76}]
        rect via1 [expr {$sx - 0.13}] [expr {$y3 + 3.7}] [expr {$sx + 0.13}] [expr {$y3 + 5.7}]
    }
    rect metal2 [expr {$xc - 1.0}] [expr {$y3 + 3.6}] [expr {$xc + 1.0}] [expr {$y3 + 5.8}]
    rect via2 [expr {$xc - 0.8}] [expr {$y3 + 3.8}] [expr {$xc + 0.8}] [expr {$y3 + 5.6}]
    rect metal3 [expr {$xc - 0.9}] [expr {$y3 + 3.7}] $xr [expr {$y3 + 5.7}]

    # vcasp gate bar
    rect metal1 [expr {$m2a + 0.735}] [expr {$y3 - 1.2}] [expr {$m2b + 16.205}] [expr {$y3 + 0.63}]
    rect metal1 [expr {$m2b + 15.0}] [expr {$y3 - 1.2}] [expr {$xp + 0.8}] [expr {$y3 - 0.4}]
    rect via1 [expr {$xp + 0.1}] [expr {$y3 - 1.1}] [expr {$xp + 0.7}] [expr {$y3 - 0.5}]
    rect via2 [expr {$xp + 0.1}] [expr {$y3 - 1.1}] [expr {$xp + 0.7}] [expr {$y3 - 0.5}]
    rect metal3 $xp [expr {$y3 - 1.2}] $xr [expr {$y3 - 0.4}]
    rect metal2 $xp [expr {$y3 - 1.2}] [expr {$xp + 0.8}] [expr {$yt2 - 0.6}]

    # vref up to the replica load on met4
    rect via3 [expr {$xc - 0.25}] [expr {$y3 - 1.3}] [expr {$xc + 0.25}] [expr {$y3 - 0.8}]
    rect metal4 [expr {$xc - 0.5}] [expr {$y3 - 1.4}] [expr {$xc + 0.5}] [expr {$yt2 + 5.0}]
    rect metal4 [expr {$xc - 0.5}] [expr {$yt2 + 4.0}] [expr {$xc + 13.5}] [expr {$yt2 + 5.0}]

    # VDD RAILS
    rect metal1 $x0 [expr {$y3 + 6.195}] [expr {$xc + 43.47}] [expr {$y4 + 0.115}]
    rect metal1 $x0 [expr {$y5 + 6.195}] [expr {$xc + 43.47}] [expr {$yt1 + 0.115}]
    rect metal1 $x0 [expr {$y3 + 6.195}] [expr {$x0 + 2.2}] $ytop
    rect nwell [expr {$xc - 43.735}] [expr {$y3 - 0.265}] [expr {$xc + 43.735}] [expr {$yt1 + 21.925}]

    # LOAD: M4 in two rows sharing the vbp bar
    set load sky130_fd_pr__pfet_01v8
    set m4 [expr {$xc - 43.47}]
    place $load csa_m4a $m4 $y4 w 5 l 4 nf 20 guard 1 topc 1 botc 0 viagb 100
    place $load csa_m4b $m4 $y5 w 5 l 4 nf 20 guard 1 topc 0 botc 1 viagt 100
    for {set k 0} {$k <= 20} {incr k} {
        set sx [expr {$m4 + 0.57 + $k * 4.29}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$sx - 0.115}] $y4 [expr {$sx + 0.115}] [expr {$y4 + 0.6}]
            rect metal1 [expr {$sx - 0.115}] [expr {$y5 + 5.7}] [expr {$sx + 0.115}] [expr {$y5 + 6.31}]
        } else {
            rect metal1 [expr {$sx - 0.13}] [expr {$y4 + 0.74}] [expr {$sx + 0.13}] [expr {$y4 + 5.26}]
            rect via1 [expr {$sx - 0.13}] [expr {$y4 + 0.8}] [expr {$sx + 0.13}] [expr {$y4 + 5.2}]
            rect metal1 [expr {$sx - 0.13}] [expr {$y5 + 0.94}] [expr {$sx + 0.13}] [expr {$y5 + 5.66}]
            rect via1 [expr {$sx - 0.13}] [expr {$y5 + 1.0}] [expr {$sx + 0.13}] [expr {$y5 + 5.6}]
        }
    }
    rect metal2 [expr {$m4 + 4.5}] [expr {$y4 + 0.7}] [expr {$m4 + 82.45}] [expr {$y4 + 5.3}]
    rect metal2 [expr {$m4 + 4.5}] [expr {$y5 + 0.9}] [expr {$m4 + 82.45}] [expr {$y5 + 5.7}]
    foreach k {1 7 13 19} {
        set sx [expr {$m4 + 0.57 + $k * 4.29}]
        rect metal2 [expr {$sx - 0.5}] [expr {$y4 + 5.0}] [expr {$sx + 0.5}] [expr {$y5 + 1.2}]
    }
    rect metal1 [expr {$m4 + 0.735}] [expr {$y4 + 5.68}] [expr {$m4 + 86.205}] [expr {$y5 + 0.63}]
    rect metal1 [expr {$m4 + 86.0}] [expr {$y4 + 6.5}] [expr {$xb + 0.8}] [expr {$y4 + 7.5}]
    rect via1 [expr {$xb + 0.1}] [expr {$y4 + 6.6}] [expr {$xb + 0.7}] [expr {$y4 + 7.4}]
    rect via2 [expr {$xb + 0.1}] [expr {$y4 + 6.6}] [expr {$xb + 0.7}] [expr {$y4 + 7.4}]
    rect metal3 $xb [expr {$y4 + 6.5}] $xr [expr {$y4 + 7.5}]
    rect metal2 $xb [expr {$y4 + 6.5}] [expr {$xb + 0.8}] [expr {$yt1 + 22.7}]

    # FILTER CAPS: vbp row
    set cap sky130_fd_pr__pfet_01v8
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$xc - 42.86 + $i * 21.43}]
        place $cap csa_m[expr {13 + $i}] $x $yt1 w 20 l 20 nf 1 guard 1 viagl [expr {$i == 0 ? 100 : 0}] viagr 100
        rect metal1 [expr {$x - 0.3}] [expr {$yt1 - 0.115}] [expr {$x + 0.5}] [expr {$yt1 + 1.0}]
        rect metal1 [expr {$x + 20.93}] [expr {$yt1 - 0.115}] [expr {$x + 21.73}] [expr {$yt1 + 1.0}]
        rect metal1 $x [expr {$yt1 + 0.83}] [expr {$x + 0.685}] [expr {$yt1 + 20.83}]
        rect metal1 [expr {$x + 20.745}] [expr {$yt1 + 0.83}] [expr {$x + 21.43}] [expr {$yt1 + 20.83}]
        rect metal1 [expr {$x + 0.735}] [expr {$yt1 + 21.035}] [expr {$x + 20.695}] [expr {$yt1 + 22.7}]
    }
    # The common bar runs above the side rings, whose metal1 is vdd.
    rect metal1 [expr {$xc - 42.125}] [expr {$yt1 + 21.9}] [expr {$xc + 42.125}] [expr {$yt1 + 22.7}]
    rect metal1 [expr {$xc + 42.0}] [expr {$yt1 + 21.9}] [expr {$xb + 0.8}] [expr {$yt1 + 22.7}]
    rect via1 [expr {$xb + 0.1}] [expr {$yt1 + 21.95}] [expr {$xb + 0.7}] [expr {$yt1 + 22.65}]

    # FILTER CAPS: vcasp and vcasn row
    foreach name {csa_m38 csa_m39 csa_m28 csa_m29} x [list [expr {$xc - 43.61}] [expr {$xc - 22.18}] [expr {$xc + 0.75}] [expr {$xc + 22.18}]] {
        set left [expr {[string match *8 $name] ? 100 : 0}]
        if {[string match csa_m3* $name]} {
            place $cap $name $x $yt2 w 20 l 20 nf 1 guard 1 viagl $left viagr 100
        } else {
            place sky130_fd_pr__nfet_01v8 $name $x $yt2 w 20 l 20 nf 1 guard 1 viagl $left viagr 100
        }
        rect metal1 [expr {$x - 0.3}] [expr {$yt2 + 20.0}] [expr {$x + 0.5}] $ytop
        rect metal1 [expr {$x + 20.93}] [expr {$yt2 + 20.0}] [expr {$x + 21.73}] $ytop
        rect metal1 $x [expr {$yt2 + 0.83}] [expr {$x + 0.685}] [expr {$yt2 + 20.785}]
        rect metal1 [expr {$x + 20.745}] [expr {$yt2 + 0.83}] [expr {$x + 21.43}] [expr {$yt2 + 20.785}]
        rect metal1 [expr {$x + 0.735}] [expr {$yt2 - 1.5}] [expr {$x + 20.695}] [expr {$yt2 + 0.625}]
    }
    rect metal1 [expr {$xc - 42.875}] [expr {$yt2 - 1.5}] [expr {$xc - 1.485}] [expr {$yt2 - 0.7}]
    rect via1 [expr {$xc - 2.4}] [expr {$yt2 - 1.4}] [expr {$xc - 1.6}] [expr {$yt2 - 0.8}]
    rect metal2 [expr {$xc - 2.5}] [expr {$yt2 - 1.4}] [expr {$xp + 0.8}] [expr {$yt2 - 0.6}]
    rect metal1 [expr {$xc + 1.485}] [expr {$yt2 - 1.5}] [expr {$xn + 0.8}] [expr {$yt2 - 0.7}]
    rect via1 [expr {$xn + 0.1}] [expr {$yt2 - 1.45}] [expr {$xn + 0.7}] [expr {$yt2 - 0.75}]

    # top rails: vdd over the vcasp caps, vss over the vcasn caps
    rect metal1 $x0 [expr {$yt2 + 21.545}] [expr {$xc - 0.735}] $ytop
    rect metal1 [expr {$xc + 0.635}] [expr {$yt2 + 21.455}] $xr $ytop
    rect via1 [expr {$xs + 0.2}] [expr {$yt2 + 21.8}] [expr {$xr - 0.2}] [expr {$ytop - 0.2}]
    rect via1 [expr {$xc - 30.0}] [expr {$yt2 + 21.9}] [expr {$xc - 10.0}] [expr {$ytop - 0.2}]
    rect metal2 [expr {$xc - 30.1}] [expr {$yt2 + 21.8}] [expr {$xc - 9.9}] $ytop

    # REPLICA LOAD C2 over the vcasn caps
    place sky130_fd_pr__cap_mim_m3_1 csa_c2 [expr {$xc + 12.0}] [expr {$yt2 - 0.4}] w 22 l 22
    rect metal3 [expr {$xc + 35.5}] [expr {$yt2 + 8.0}] $xr [expr {$yt2 + 10.0}]
    rect via2 [expr {$xs + 0.2}] [expr {$yt2 + 8.2}] [expr {$xr - 0.2}] [expr {$yt2 + 9.8}]
}

proc draw_row {x0 y0} {
    set pitch 9.51                        ;# 3-finger pfet half, guard rings shared
    set rx [expr {$x0 + 0.265}]
    set ry [expr {$y0 + 1.5}]
    set cy [expr {$ry + 7.08}]            ;# centre line of the pfet fingers
    set bus0 [expr {$cy + 7.42}]
    set bus1 [expr {$cy + 8.42}]

    # PFET ROW
    # Every half has the same orientation. Strips 0 and 2 are the source (out), 1 and 3 the drain.
    set halves {dummy0 out dummy1 out p1a vg1 p2a vg1 p3a vg1 mfa in mfb in p3b vg1 p2b vg1 p1b vg1 dummy2 out dummy3 out}
    set bx $rx
    foreach {name drain} $halves {
        place sky130_fd_pr__pfet_01v8_lvt row_$name $bx $ry w 12.5 l 2.5 nf 3 guard 1
        for {set k 0} {$k < 4} {incr k} {
            set sx [expr {$bx + 0.57 + 2.79 * $k}]
            if {$k % 2 == 0 || $drain eq "out"} {
                set track -2.1
            } elseif {$drain eq "vg1"} {
                set track 3.6
            } else {
                set track -5.7
            }
            rect metal1 [expr {$sx - 0.13}] [expr {$cy + $track - 0.1}] [expr {$sx + 0.13}] [expr {$cy + $track + 2.2}]
            rect via1 [expr {$sx - 0.13}] [expr {$cy + $track}] [expr {$sx + 0.13}] [expr {$cy + $track + 2.1}]
        }
        if {$drain eq "out"} {
            rect metal1 [expr {$bx + 0.455}] [expr {$cy + 6.0}] [expr {$bx + 9.055}] [expr {$cy + 6.685}]
        } else {
            rect metal1 [expr {$bx + 0.735}] [expr {$cy + 6.455}] [expr {$bx + 8.775}] $bus1
        }
        set bx [expr {$bx + $pitch}]
    }
    set rowend $bx
    set mid [expr {$rx + 6 * $pitch}]
    set left [expr {$mid - $pitch}]
    set right [expr {$mid + $pitch}]

    # n-well ring to out
    rect locali [expr {$rx - 0.085}] [expr {$cy - 6.0}] [expr {$rx + 0.655}] [expr {$cy + 6.0}]
    rect locali [expr {$rowend - 0.655}] [expr {$cy - 6.0}] [expr {$rowend + 0.085}] [expr {$cy + 6.0}]

    # row tracks
    rect metal2 $x0 [expr {$cy - 2.3}] $rowend [expr {$cy + 2.3}]
    rect metal2 $x0 [expr {$cy + 3.4}] $left [expr {$cy + 5.9}]
    rect metal2 $right [expr {$cy + 3.4}] [expr {$rx + 10 * $pitch}] [expr {$cy + 5.9}]
    rect metal2 [expr {$left + 0.3}] [expr {$cy - 5.9}] [expr {$right - 0.3}] [expr {$cy - 3.4}]
    rect metal2 [expr {$mid - 0.6}] $y0 [expr {$mid + 0.6}] [expr {$cy - 5.0}]

    # The vg1 track is broken over Mf and jumps on met3 above the gate straps, so that vg1
    # never crosses the in strips.
    rect via2 [expr {$left - 2.3}] [expr {$cy + 4.35}] [expr {$left - 1.7}] [expr {$cy + 4.95}]
    rect via2 [expr {$right + 1.7}] [expr {$cy + 4.35}] [expr {$right + 2.3}] [expr {$cy + 4.95}]
    rect metal3 [expr {$left - 2.4}] [expr {$cy + 4.25}] [expr {$left - 1.6}] [expr {$cy + 8.4}]
    rect metal3 [expr {$right + 1.6}] [expr {$cy + 4.25}] [expr {$right + 2.4}] [expr {$cy + 8.4}]
    rect metal3 [expr {$left - 2.4}] [expr {$cy + 7.6}] [expr {$right + 2.4}] [expr {$cy + 8.4}]

    # REPLICA
    # Even strips are the source (vref), odd strips the drain (vdr) on their own track. The
    # gate strap is vgr, from the feedback bias through the isolation string.
    set mx [expr {$rowend + 2.0}]
    set mw [expr {12 * 2.79 + 1.14}]
    place sky130_fd_pr__pfet_01v8_lvt row_mr $mx $ry w 12.5 l 2.5 nf 12 guard 1
    for {set k 0} {$k <= 12} {incr k} {
        set sx [expr {$mx + 0.57 + 2.79 * $k}]
        set track [expr {$k % 2 == 0 ? -2.1 : 3.6}]
        rect metal1 [expr {$sx - 0.13}] [expr {$cy + $track - 0.1}] [expr {$sx + 0.13}] [expr {$cy + $track + 2.2}]
        rect via1 [expr {$sx - 0.13}] [expr {$cy + $track}] [expr {$sx + 0.13}] [expr {$cy + $track + 2.1}]
    }
    rect metal1 [expr {$mx + 0.735}] [expr {$cy + 6.455}] [expr {$mx + $mw - 0.735}] $bus1
    rect locali [expr {$mx - 0.085}] [expr {$cy - 6.0}] [expr {$mx + 0.655}] [expr {$cy + 6.0}]
    rect locali [expr {$mx + $mw - 0.655}] [expr {$cy - 6.0}] [expr {$mx + $mw + 0.085}] [expr {$cy + 6.0}]
    set xend [expr {$mx + $mw + 0.265}]
    rect metal2 [expr {$mx + 0.3}] [expr {$cy - 2.3}] $xend [expr {$cy + 2.3}]
    rect metal2 [expr {$mx + 0.3}] [expr {$cy + 3.4}] [expr {$mx + $mw - 0.3}] [expr {$cy + 5.9}]

    # vgf bus
    rect metal1 [expr {$rx + 2 * $pitch + 0.735}] $bus0 [expr {$mx - 0.8}] $bus1

    # C1 OVER THE REPLICA
    # The kit's generator stops at 30 um, so its limits are raised to the drawn 31.5 um.
    set cx [expr {$mx + 0.6}]
    place sky130_fd_pr__cap_mim_m3_1 row_c1 $cx $y0 w 31.5 l 31.5 wmax 31.5 lmax 31.5

    # top plate from the vgf bus, with the met3 pad 1.8 um off the capacitor
    rect via1 [expr {$mx - 1.7}] [expr {$bus0 + 0.2}] [expr {$mx - 1.1}] [expr {$bus1 - 0.2}]
    rect metal2 [expr {$mx - 1.8}] [expr {$bus0 + 0.1}] [expr {$mx - 1.0}] [expr {$cy + 9.3}]
    rect via2 [expr {$mx - 1.7}] [expr {$cy + 8.6}] [expr {$mx - 1.1}] [expr {$cy + 9.2}]
    rect metal3 [expr {$mx - 1.8}] [expr {$cy + 8.5}] [expr {$mx - 1.0}] [expr {$cy + 10.4}]
    rect via3 [expr {$mx - 1.7}] [expr {$cy + 9.7}] [expr {$mx - 1.1}] [expr {$cy + 10.3}]
    rect metal4 [expr {$mx - 1.8}] [expr {$cy + 9.6}] [expr {$cx + 2.0}] [expr {$cy + 10.4}]

    # bottom plate from the out track
    rect via2 [expr {$rowend - 3.0}] [expr {$cy - 1.8}] [expr {$rowend - 1.1}] [expr {$cy + 1.8}]
    rect metal3 [expr {$rowend - 3.1}] [expr {$cy - 2.0}] [expr {$cx + 1.0}] [expr {$cy + 2.0}]

    # ISOLATION
    # Four 50 kOhm res_high_po segments in series between the vgf bus and Mr's gate strap,
    # standing above the divider.
    set ry0 [expr {$y0 + 24.5}]
    foreach k {0 1 2 3} {
        place sky130_fd_pr__res_high_po_0p35 row_r$k [expr {$x0 + 60.0 + 3.0 * $k}] $ry0 l 50 guard 0
    }
    set rtop [expr {$ry0 + 53.1}]
    rect metal1 [expr {$x0 + 60.05}] [expr {$rtop - 0.6}] [expr {$x0 + 63.3}] [expr {$rtop + 0.2}]
    rect metal1 [expr {$x0 + 63.05}] [expr {$ry0 + 0.4}] [expr {$x0 + 66.3}] [expr {$ry0 + 1.2}]
    rect metal1 [expr {$x0 + 66.05}] [expr {$rtop - 0.6}] [expr {$x0 + 69.3}] [expr {$rtop + 0.2}]
    foreach {rxk} {59.9 68.9} {
        rect metal1 [expr {$x0 + $rxk}] [expr {$ry0 + 0.1}] [expr {$x0 + $rxk + 0.6}] [expr {$ry0 + 2.0}]
        rect via1 [expr {$x0 + $rxk + 0.15}] [expr {$ry0 + 0.6}] [expr {$x0 + $rxk + 0.45}] [expr {$ry0 + 1.5}]
    }

    # vgf end down to the bus
    rect metal2 [expr {$x0 + 59.9}] [expr {$bus0 + 0.1}] [expr {$x0 + 60.5}] [expr {$ry0 + 2.0}]
    rect via1 [expr {$x0 + 60.05}] [expr {$bus0 + 0.2}] [expr {$x0 + 60.35}] [expr {$bus1 - 0.2}]

    # Mr end over to Mr's gate strap, under C1
    rect metal2 [expr {$x0 + 68.9}] [expr {$y0 + 22.9}] [expr {$x0 + 69.5}] [expr {$ry0 + 2.0}]
    rect metal2 [expr {$x0 + 68.9}] [expr {$y0 + 22.9}] [expr {$mx + 1.4}] [expr {$y0 + 23.5}]
    rect metal2 [expr {$mx + 0.8}] [expr {$bus0 + 0.1}] [expr {$mx + 1.4}] [expr {$y0 + 23.5}]
    rect via1 [expr {$mx + 0.95}] [expr {$bus0 + 0.2}] [expr {$mx + 1.25}] [expr {$bus1 - 0.2}]

    # PINS
    return [list \
        in    metal2 [expr {$mid - 0.6}] $y0 [expr {$mid + 0.6}] [expr {$y0 + 1.0}] \
        out   metal2 $x0 [expr {$cy - 2.3}] [expr {$x0 + 1.0}] [expr {$cy + 2.3}] \
        vg1   metal2 $x0 [expr {$cy + 3.4}] [expr {$x0 + 1.0}] [expr {$cy + 5.9}] \
        vref  metal2 [expr {$xend - 1.0}] [expr {$cy - 2.3}] $xend [expr {$cy + 2.3}] \
        vdr   metal2 [expr {$mx + $mw - 2.0}] [expr {$cy + 3.4}] [expr {$mx + $mw - 1.0}] [expr {$cy + 5.9}] \
        vgr   metal2 [expr {$x0 + 70.0}] [expr {$y0 + 22.9}] [expr {$x0 + 71.0}] [expr {$y0 + 23.5}]]
}

# MIM ARRAY
# Cf at the centre, the three Cpz units at the north-west corner, the east edge and the south
# edge, whose centroid is the centre, and five dummies. All nine bottom plates are one metal3
# plane on out; each dummy's top plate is tied to its own bottom plate. Top plates leave on
# metal4 through the channels between rows: Cf's to the right edge, the Cpz units' to a
# collector on the left edge.
proc draw_mim {x0 y0} {
    set pitch 18.0
    set cx [expr {$x0 + 31.0}]
    set cy [expr {$y0 + 27.6}]
    foreach {col row} {-1 1 0 1 1 1 -1 0 0 0 1 0 -1 -1 0 -1 1 -1} {
        set name "mim_[expr {$col + 1}]_[expr {$row + 1}]"
        place sky130_fd_pr__cap_mim_m3_1 $name [expr {$cx + $col * $pitch - 8.73}] [expr {$cy + $row * $pitch - 8.0}] w 15.6 l 15.6
    }
    rect metal3 [expr {$cx - 26.73}] [expr {$cy - 26.0}] [expr {$cx + 26.73}] [expr {$cy + 26.0}]

    # dummies
    foreach {col row} {0 1 1 1 -1 0 -1 -1 1 -1} {
        set ox [expr {$cx + $col * $pitch}]
        set oy [expr {$cy + $row * $pitch}]
        rect metal4 [expr {$ox + 6.8}] [expr {$oy - 2.0}] [expr {$ox + 8.3}] [expr {$oy + 2.0}]
    }

    # exits into the channels
    foreach {col row dir} {0 0 -1 -1 1 1 1 0 1 0 -1 -1} {
        set ox [expr {$cx + $col * $pitch}]
        set oy [expr {$cy + $row * $pitch}]
        if {$dir > 0} {
            rect metal4 [expr {$ox - 0.6}] [expr {$oy + 7.0}] [expr {$ox + 0.6}] [expr {$oy + 9.6}]
        } else {
            rect metal4 [expr {$ox - 0.6}] [expr {$oy - 9.6}] [expr {$ox + 0.6}] [expr {$oy - 7.0}]
        }
    }

    # Cf to the right edge
    rect metal4 [expr {$cx - 0.6}] [expr {$cy - 9.6}] [expr {$cx + 31.0}] [expr {$cy - 8.4}]

    # Cpz units to the left collector
    rect metal4 [expr {$cx - 31.0}] [expr {$cy + 26.4}] [expr {$cx - 17.4}] [expr {$cy + 27.6}]
    rect metal4 [expr {$cx - 31.0}] [expr {$cy + 8.4}] [expr {$cx + 18.6}] [expr {$cy + 9.6}]
    rect metal4 [expr {$cx - 31.0}] [expr {$cy - 27.6}] [expr {$cx + 0.6}] [expr {$cy - 26.4}]
    rect metal4 [expr {$cx - 31.0}] [expr {$cy - 27.6}] [expr {$cx - 29.8}] [expr {$cy + 27.6}]
}

# TOP
# The CSA at the origin, the MIM array to its left beside its in and out pins, and the row
# above both, with its in pin over the gap between them.
load core -force
draw_csa 0 0
draw_mim -70 0
draw_row -70 112

# in: Cf, the row's Mf and the CSA's input bar meet on one metal2 line in the gap
rect metal4 -8.0 18.0 -4.8 19.2
rect via3 -5.8 18.2 -5.0 19.0
rect metal3 -6.0 18.0 -4.8 19.2
rect via2 -5.8 18.2 -5.0 19.0
rect metal2 -6.0 3.0 -4.8 109.2
rect metal2 -6.0 3.0 1.0 3.8
rect metal2 -13.275 108.0 -4.8 109.2
rect metal2 -13.275 108.0 -12.075 113.0

# out: the array's bottom plane to the CSA's out pin, and up to the row's out track
rect metal3 -12.27 23.51 -1.6 25.97
rect via2 -2.4 23.7 -1.8 25.8
rect metal2 -2.6 23.51 1.0 25.97
rect metal3 -62.0 53.6 -59.0 123.0
rect via2 -61.5 119.0 -59.5 122.0

# vg1: the array's collector up to the row's vg1 track
rect metal4 -70.0 55.0 -68.8 126.4
rect via3 -69.8 124.2 -69.0 126.2
rect metal3 -70.0 124.0 -68.8 126.4
rect via2 -69.8 124.2 -69.0 126.2

# vref: the CSA's replica to the row's Mr on metal4 around the right side
rect metal3 96.5 16.0 101.6 16.6
rect metal4 100.4 15.2 101.6 122.0
rect via3 100.6 15.4 101.4 16.6
rect metal3 100.4 15.2 101.6 16.6
rect metal2 81.27 118.28 84.0 122.88
rect via2 82.6 119.0 83.4 122.0
rect metal3 82.4 118.8 101.6 122.0
rect via3 100.6 119.0 101.4 121.8

# bias inputs leave to the right
foreach {y0 y1} {23.21 23.91 25.37 26.17 30.27 32.27 41.88 42.88} {
    rect metal3 97.5 $y0 106.0 $y1
}

# PORTS
pin in metal2 -6.0 3.0 -4.8 4.2
pin out metal3 -10.0 23.51 -6.5 25.97
pin vg1 metal4 -70.0 60.0 -68.8 62.0
pin vref metal4 100.4 60.0 101.6 62.0
pin ib_ref metal3 105.0 30.27 106.0 32.27
pin vbp metal3 105.0 41.88 106.0 42.88
pin vgr metal2 0.0 134.9 1.0 135.5
pin vdr metal2 79.0 124.0 80.0 126.4
pin vcasp metal3 105.0 25.37 106.0 26.17
pin vcasn metal3 105.0 23.21 106.0 23.91
pin vdd metal2 16.9 100.0 37.1 101.42
pin vss metal2 95.5 0 97.5 2.5

gds write core.gds
quit -noprompt
