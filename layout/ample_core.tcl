# placement maps as printed by scripts/core_maps.py, one character a tile, row 0 at the top
# x dummy, D diode, C copy, 0 to 3 segments, 1 to 7 unary groups, a b c binary bits

set nmos_map {
  xxxxxxxxxxx
  x212333333x
  x212322133x
  x333313333x
  x03C3D2232x
  x2100DC012x
  x2322D3C30x
  x333313333x
  x331223212x
  x333333212x
  xxxxxxxxxxx
}

set pmos_map {
  xxxxxxxxxxxxxxx
  x2331223133233x
  x3303212032323x
  x21333DD333231x
  x132333D033312x
  x3232302123033x
  x3323313221332x
  xxxxxxxxxxxxxxx
}

set trim_map {
  xxxxxxx
  x64357x
  x176c2x
  x42135x
  x64357x
  x1c7b2x
  x53146x
  xaDDD2x
  xDDDDDx
  xDDDDDx
  x2DDDxx
  x64135x
  x2b7c1x
  x75346x
  x53124x
  x2c671x
  x75346x
  xxxxxxx
}

# cascode gate and drain net of each tile kind
set nmos_nets {D {snk_bias iref} C {snk_bias src_gate}
  0 {snk_casc0 out} 1 {snk_casc1 out} 2 {snk_casc2 out} 3 {snk_casc3 out}}
set pmos_nets {D {src_bias src_gate}
  0 {src_casc0 out} 1 {src_casc1 out} 2 {src_casc2 out} 3 {src_casc3 out}}
set trim_nets {D trim_ngate 1 trim_group1 2 trim_group2 3 trim_group3 4 trim_group4
  5 trim_group5 6 trim_group6 7 trim_group7 a trim_bit0 b trim_bit1 c trim_bit2}

# second-metal tracks of a column, left to right, and their offsets from the unit centre
# The two arrays that share the bus field use disjoint offsets, so a track
# running down from one array never meets a track running up from the other.
# out is kept away from iref and src_gate on every layer, because charge
# coupled into a mirror gate reaches the output multiplied by 25.
set nmos_tracks {iref src_gate snk_bias snk_casc0 snk_casc1 snk_casc2 snk_casc3 out}
set pmos_tracks {src_gate src_bias src_casc0 src_casc1 src_casc2 src_casc3 out}
set trim_tracks {trim_ngate trim_group1 trim_group2 trim_group3 trim_group4 trim_group5
  trim_group6 trim_group7 trim_bit0 trim_bit1 trim_bit2}
set track_pitch 0.46
set nmos_track0 -3.6
set pmos_track0 -0.1
set trim_track0 -7.0

# third-metal buses between the sink and source arrays, bottom to top
set shared_buses {iref snk_bias snk_casc0 snk_casc1 snk_casc2 snk_casc3 out
  src_casc3 src_casc2 src_casc1 src_casc0 src_bias src_gate}
set bus_pitch 1.0

set column_pitch 10.0
set trim_pitch 21.8

proc check_map {name map counts} {
  set rows [llength $map]
  set cols [string length [lindex $map 0]]
  foreach {char count} $counts {
    set n 0
    set sx 0.0
    set sy 0.0
    for {set r 0} {$r < $rows} {incr r} {
      set line [lindex $map $r]
      if {[string length $line] != $cols} {error "$name map: row $r is not $cols wide"}
      for {set c 0} {$c < $cols} {incr c} {
        if {[string index $line $c] eq $char} {
          incr n
          set sx [expr {$sx + $c - ($cols - 1) / 2.0}]
          set sy [expr {$sy + $r - ($rows - 1) / 2.0}]
        }
      }
    }
    if {$n != $count} {error "$name map: $n tiles of $char, $count expected"}
    # odd groups may sit off the centre by up to one pitch, a single unit anywhere
    if {$n > 1 && (abs($sx) > 1.0 + 1e-9 || abs($sy) > 1.0 + 1e-9)} {
      error "$name map: group $char is off centre"
    }
  }
}

check_map nmos $nmos_map {D 3 C 3 0 5 1 10 2 20 3 40}
check_map pmos $pmos_map {D 3 0 5 1 10 2 20 3 40}
check_map trim $trim_map {D 16 1 8 2 8 3 8 4 8 5 8 6 8 7 8 a 1 b 2 c 4}

# drawing helpers, all in microns
# The device generator draws in its own units, so every device is made with
# the defaults restored and only the script's own shapes use microns.
proc microns {} {
  units microns
  snap internal
}

proc rect {layer x0 y0 x1 y1} {
  box values $x0 $y0 $x1 $y1
  paint $layer
}

# vias with the wider enclosure on the side where the wire runs
proc via1 {x y} {
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  rect metal1 [expr {$x - 0.215}] [expr {$y - 0.13}] [expr {$x + 0.215}] [expr {$y + 0.13}]
  rect metal2 [expr {$x - 0.13}] [expr {$y - 0.215}] [expr {$x + 0.13}] [expr {$y + 0.215}]
}

proc via2 {x y} {
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
  rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
  rect metal3 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
}

# substrate or well tap under a source rail whose top edge is at y
proc rail_tap {x0 x1 y kind} {
  if {$kind eq "n"} {
    rect mvnsd $x0 [expr {$y - 0.45}] $x1 [expr {$y + 0.05}]
    rect mvnsc [expr {$x0 + 0.2}] [expr {$y - 0.285}] [expr {$x1 - 0.2}] [expr {$y - 0.115}]
  } else {
    rect mvpsd $x0 [expr {$y - 0.45}] $x1 [expr {$y + 0.05}]
    rect mvpsc [expr {$x0 + 0.2}] [expr {$y - 0.285}] [expr {$x1 - 0.2}] [expr {$y - 0.115}]
  }
  rect locali [expr {$x0 + 0.1}] [expr {$y - 0.37}] [expr {$x1 - 0.1}] [expr {$y - 0.03}]
  rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.285}] [expr {$x1 - 0.2}] [expr {$y - 0.115}]
}

# geometry of a generated device, relative to its channel centre
proc device {name type params fet contact} {
  global dev
  units default
  snap lambda
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type} {*}$params guard 0 botc 0]
  microns
  load $cell
  select top cell
  lassign [box values] bx0 by0 bx1 by1
  select clear
  select area $fet
  lassign [select bbox] fx0 fy0 fx1 fy1
  select clear
  select area polycont
  lassign [select bbox] gx0 gy0 gx1 gy1
  select clear
  select area $contact
  lassign [select bbox] cx0 cy0 cx1 cy1
  select clear
  set fcx [expr {($fx0 + $fx1) / 2.0}]
  set fcy [expr {($fy0 + $fy1) / 2.0}]
  dict set dev $name cell $cell
  dict set dev $name llx [expr {$bx0 - $fcx}]
  dict set dev $name lly [expr {$by0 - $fcy}]
  dict set dev $name hl [expr {($fx1 - $fx0) / 2.0}]
  dict set dev $name hw [expr {($fy1 - $fy0) / 2.0}]
  # gate contact and its first metal above the channel top
  dict set dev $name gate0 [expr {$gy0 - $fy1 - 0.03}]
  dict set dev $name gate1 [expr {$gy1 - $fy1 + 0.03}]
  dict set dev $name gatex [expr {($gx1 - $gx0) / 2.0 + 0.03}]
  # source and drain contact centres
  dict set dev $name sdx [expr {($cx1 - $cx0) / 2.0 - 0.085}]
}

proc get {name key} {
  global dev
  return [dict get $dev $name $key]
}

proc place {name x y} {
  box values [expr {$x + [get $name llx]}] [expr {$y + [get $name lly]}] \
    [expr {$x + [get $name llx]}] [expr {$y + [get $name lly]}]
  getcell [get $name cell]
}

# unit cells, the sizes of the schematic
device nunit nfet_g5v0d10v5 {w 7.8 l 8.1} mvnmos mvndiffc     ;# same model bin as the copy
device ncopy nfet_g5v0d10v5 {w 7.18 l 8.1} mvnmos mvndiffc    ;# 0.92 of a unit on the grid
device ncasc nfet_g5v0d10v5 {w 2 l 0.5} mvnmos mvndiffc       ;# short, only sets headroom
device ncopycasc nfet_g5v0d10v5 {w 1.84 l 0.5} mvnmos mvndiffc ;# same current density as the copy
device punit pfet_g5v0d10v5 {w 12 l 7.5} mvpmos mvpdiffc      ;# 270 um2 diode for 0.55% sigma
device pcasc pfet_g5v0d10v5 {w 3 l 0.5} mvpmos mvpdiffc       ;# small gate for fast switching
device tunit nfet_g5v0d10v5 {w 0.5 l 20} mvnmos mvndiffc      ;# 12 nA a unit of three

load ample_core
box values 0 0 0 0

# one tile: unit with its channel top at top, source rail below, cascode above
# The tap node runs on local interconnect just outside the unit's drain
# contact, because the unit's gate row holds the first metal there.
proc mirror_tile {x top rail unit casc gate_net drain_net tracks track0 dummy} {
  global track_pitch
  set hl [get $unit hl]
  set hw [get $unit hw]
  set sdx [get $unit sdx]
  set bottom [expr {$top - 2 * $hw}]
  place $unit $x [expr {$top - $hw}]

  # source to rail
  rect metal1 [expr {$x - $sdx - 0.115}] [expr {$rail - 0.1}] [expr {$x - $sdx + 0.115}] $bottom

  # tap node
  set route0 [expr {$x + $hl + 0.37}]
  set route1 [expr {$x + $hl + 0.54}]
  set cascode_bottom [expr {$top + 1.3}]
  rect locali [expr {$x + $sdx - 0.085}] [expr {$top - 0.9}] $route1 [expr {$top + 0.02}]
  rect locali $route0 [expr {$top - 0.9}] $route1 [expr {$cascode_bottom + 0.3}]
  set cx [expr {($route0 + $route1) / 2.0 - [get $casc sdx]}]
  set chw [get $casc hw]
  place $casc $cx [expr {$cascode_bottom + $chw}]
  set ctop [expr {$cascode_bottom + 2 * $chw}]
  set dx [expr {$cx - [get $casc sdx]}]
  set gate0 [expr {$ctop + [get $casc gate0]}]

  if {$dummy} {
    # every terminal on the rail
    rect metal1 [expr {$x - $sdx - 0.115}] $bottom [expr {$x - $hl + 0.1}] [expr {$top + [get $unit gate1]}]
    rect metal1 [expr {$x + $sdx - 0.115}] [expr {$rail - 0.1}] [expr {$x + $sdx + 0.115}] $bottom
    rect metal1 [expr {$dx - 0.115}] [expr {$top + [get $unit gate0]}] [expr {$dx + 0.115}] $cascode_bottom
    rect metal1 [expr {$dx - 0.115}] [expr {$ctop - 0.1}] $cx [expr {$ctop + [get $casc gate1]}]
    return
  }

  # cascode drain and gate to their tracks
  set drain_x [expr {$x + $track0 + [lsearch $tracks $drain_net] * $track_pitch}]
  set gate_x [expr {$x + $track0 + [lsearch $tracks $gate_net] * $track_pitch}]
  set drain_y [expr {$cascode_bottom + 0.2}]
  rect metal1 [expr {$drain_x - 0.23}] $drain_y [expr {$dx + 0.115}] [expr {$drain_y + 0.26}]
  via1 $drain_x [expr {$drain_y + 0.13}]
  rect metal1 [expr {$gate_x - 0.23}] $gate0 [expr {$cx + [get $casc gatex]}] [expr {$gate0 + 0.26}]
  via1 $gate_x [expr {$gate0 + 0.13}]
}

# three series units stacked, drain at the top, gates on three first-metal rows
proc trim_tile {x y net tracks track0 dummy} {
  global track_pitch
  set hl [get tunit hl]
  set sdx [get tunit sdx]
  set g0 [get tunit gate0]
  set g1 [get tunit gate1]
  foreach level {0 1 2} {
    place tunit $x [expr {$y + 1.6 * $level}]
  }

  # source of the bottom unit to the rail
  rect metal1 [expr {$x - $sdx - 0.115}] [expr {$y - 0.95}] [expr {$x - $sdx + 0.115}] [expr {$y - 0.25}]

  # series links outside the contacts, clear of the gate contacts
  set left0 [expr {$x - $hl - 0.6}]
  set left1 [expr {$x - $hl - 0.43}]
  set right0 [expr {$x + $hl + 0.43}]
  set right1 [expr {$x + $hl + 0.6}]
  rect locali $right0 [expr {$y - 0.2}] $right1 [expr {$y + 1.8}]
  rect locali [expr {$x + $sdx - 0.085}] [expr {$y - 0.2}] $right1 [expr {$y + 0.2}]
  rect locali [expr {$x + $sdx - 0.085}] [expr {$y + 1.4}] $right1 [expr {$y + 1.8}]
  rect locali $left0 [expr {$y + 1.4}] $left1 [expr {$y + 3.4}]
  rect locali $left0 [expr {$y + 1.4}] [expr {$x - $sdx + 0.085}] [expr {$y + 1.8}]
  rect locali $left0 [expr {$y + 3.0}] [expr {$x - $sdx + 0.085}] [expr {$y + 3.4}]

  set top [expr {$y + 3.2}]
  if {$dummy} {
    foreach level {0 1 2} {
      set yy [expr {$y + 1.6 * $level}]
      rect metal1 [expr {$x - $sdx - 0.115}] [expr {$yy - 0.25}] [expr {$x - $hl + 0.1}] [expr {$yy + 0.25 + $g1}]
      rect metal1 [expr {$x + $hl - 0.1}] [expr {$yy - 0.25}] [expr {$x + $sdx + 0.115}] [expr {$yy + 0.25 + $g1}]
    }
    rect metal1 [expr {$x - $sdx - 0.115}] [expr {$y - 0.95}] [expr {$x - $sdx + 0.115}] [expr {$top + 0.25 + $g1}]
    return
  }

  # drain of the top unit to its track
  set drain_x [expr {$x + $track0 + [lsearch $tracks $net] * $track_pitch}]
  rect metal1 [expr {$drain_x - 0.23}] [expr {$top - 0.25}] [expr {$x + $sdx + 0.115}] [expr {$top + 0.25}]
  via1 $drain_x $top
}

# tap ring: p+ on the substrate, or n+ in an n-well
proc ring {x0 y0 x1 y1 kind} {
  if {$kind eq "n"} {
    rect nwell [expr {$x0 - 1.2}] [expr {$y0 - 1.2}] [expr {$x1 + 1.2}] [expr {$y1 + 1.2}]
    set diff mvnsd
    set cont mvnsc
  } else {
    set diff mvpsd
    set cont mvpsc
  }
  foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 0.8}] $x0 [expr {$y1 - 0.8}] $x1 $y1 \
      $x0 $y0 [expr {$x0 + 0.8}] $y1 [expr {$x1 - 0.8}] $y0 $x1 $y1] {
    rect $diff $a $b $c $d
    rect $cont [expr {$a + 0.23}] [expr {$b + 0.23}] [expr {$c - 0.23}] [expr {$d - 0.23}]
    rect locali [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    rect mcon [expr {$a + 0.23}] [expr {$b + 0.23}] [expr {$c - 0.23}] [expr {$d - 0.23}]
    rect metal1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
  }
}

proc map_rows {map} {
  set rows {}
  foreach line [split [string trim $map] "\n"] {lappend rows [string trim $line]}
  return $rows
}

# second-metal track of a column down or up to its bus, with the via at the bus
proc track {x y0 bus_y} {
  if {$bus_y > $y0} {
    rect metal2 [expr {$x - 0.07}] $y0 [expr {$x + 0.07}] [expr {$bus_y + 0.3}]
  } else {
    rect metal2 [expr {$x - 0.07}] [expr {$bus_y - 0.3}] [expr {$x + 0.07}] $y0
  }
  via2 $x $bus_y
}

# a mirror array with its ring, straps and tracks; returns the ring outline
proc mirror_array {map x0 y0 unit copy casc copycasc nets tracks track0 kind buses} {
  global column_pitch
  set rows [map_rows $map]
  set nrows [llength $rows]
  set ncols [string length [lindex $rows 0]]
  set hw [get $unit hw]
  set chw [get $casc hw]
  set rail_gap [expr {2 * $hw + 0.5}]
  set height [expr {$rail_gap + 0.4 + 1.3 + 2 * $chw + [get $casc gate1] + 0.03 + 0.6}]
  set gate0 [get $unit gate0]
  set gate1 [get $unit gate1]
  set first_top [expr {$y0 + $rail_gap + 0.4}]
  set last_top [expr {$first_top + ($nrows - 1) * $height}]
  set xl [expr {$x0 - [get $unit sdx] - 2.2}]
  set xr [expr {$x0 + ($ncols - 1) * $column_pitch + [get $unit hl] + 2.4}]
  set yb [expr {$y0 - 1.6}]
  set yt [expr {$last_top + 1.3 + 2 * $chw + [get $casc gate1] + 1.6}]
  ring [expr {$xl - 0.8}] [expr {$yb - 0.8}] [expr {$xr + 0.8}] [expr {$yt + 0.8}] $kind

  for {set r 0} {$r < $nrows} {incr r} {
    set line [lindex $rows $r]
    set top [expr {$first_top + ($nrows - 1 - $r) * $height}]
    set rail [expr {$top - $rail_gap}]

    # source rail and its tap, into the ring on both sides
    rect metal1 [expr {$xl - 0.5}] [expr {$rail - 0.4}] [expr {$xr + 0.5}] $rail
    rail_tap [expr {$xl - 0.5}] [expr {$xr + 0.5}] $rail $kind

    for {set c 0} {$c < $ncols} {incr c} {
      set char [string index $line $c]
      set x [expr {$x0 + $c * $column_pitch}]
      set dummy [expr {$char eq "x"}]
      set gate_net {}
      set drain_net {}
      if {!$dummy} {lassign [dict get $nets $char] gate_net drain_net}
      if {$char eq "C"} {
        mirror_tile $x $top $rail $copy $copycasc $gate_net $drain_net $tracks $track0 $dummy
      } else {
        mirror_tile $x $top $rail $unit $casc $gate_net $drain_net $tracks $track0 $dummy
      }
    }

    # unit gate row between the two straps
    if {$r > 0 && $r < $nrows - 1} {
      set left [expr {$x0 + 5.15}]
      set right [expr {$x0 + ($ncols - 2) * $column_pitch + 5.15}]
      rect metal1 [expr {$left - 0.23}] [expr {$top + $gate0}] [expr {$right + 0.23}] [expr {$top + $gate1}]
      via1 $left [expr {$top + ($gate0 + $gate1) / 2.0}]
      via1 $right [expr {$top + ($gate0 + $gate1) / 2.0}]
    }
  }

  # tracks of every inner column, and the gate straps, to the buses
  if {[dict get $buses up]} {
    set from [expr {$first_top + $gate0 - 0.5}]
  } else {
    set from [expr {$last_top + 1.3 + 2 * $chw + [get $casc gate1] + 0.5}]
  }
  for {set c 1} {$c < $ncols - 1} {incr c} {
    set x [expr {$x0 + $c * $column_pitch}]
    foreach net $tracks {
      set tx [expr {$x + $track0 + [lsearch $tracks $net] * $::track_pitch}]
      track $tx $from [dict get $buses $net]
    }
  }
  set gate_net [dict get $buses gate]
  foreach c [list 0 [expr {$ncols - 2}]] {
    set sx [expr {$x0 + $c * $column_pitch + 5.15}]
    if {[dict get $buses up]} {
      track $sx [expr {$first_top + $gate0 - 0.3}] [dict get $buses $gate_net]
    } else {
      track $sx [expr {$last_top + $gate1 + 0.3}] [dict get $buses $gate_net]
    }
  }
  return [list [expr {$xl - 0.8}] [expr {$yb - 0.8}] [expr {$xr + 0.8}] [expr {$yt + 0.8}]]
}

# the trim array, tracks up to its own buses
proc trim_array {map x0 y0 nets tracks track0 buses} {
  global trim_pitch
  set rows [map_rows $map]
  set nrows [llength $rows]
  set ncols [string length [lindex $rows 0]]
  set height 5.5
  set gate0 [get tunit gate0]
  set gate1 [get tunit gate1]
  set sdx [get tunit sdx]
  set first [expr {$y0 + 1.25}]
  set last [expr {$first + ($nrows - 1) * $height}]
  set xl [expr {$x0 - [get tunit hl] - 2.2}]
  set xr [expr {$x0 + ($ncols - 1) * $trim_pitch + [get tunit hl] + 2.2}]
  set yb [expr {$y0 - 1.6}]
  set yt [expr {$last + 3.2 + 0.25 + $gate1 + 1.6}]
  ring [expr {$xl - 0.8}] [expr {$yb - 0.8}] [expr {$xr + 0.8}] [expr {$yt + 0.8}] p

  for {set r 0} {$r < $nrows} {incr r} {
    set line [lindex $rows $r]
    set y [expr {$first + ($nrows - 1 - $r) * $height}]
    rect metal1 [expr {$xl - 0.5}] [expr {$y - 1.25}] [expr {$xr + 0.5}] [expr {$y - 0.85}]
    rail_tap [expr {$xl - 0.5}] [expr {$xr + 0.5}] [expr {$y - 0.85}] p
    set breaks {}
    for {set c 0} {$c < $ncols} {incr c} {
      set char [string index $line $c]
      set x [expr {$x0 + $c * $trim_pitch}]
      set dummy [expr {$char eq "x"}]
      set net {}
      if {!$dummy} {set net [dict get $nets $char]}
      trim_tile $x $y $net $tracks $track0 $dummy
      if {$dummy && $c > 0 && $c < $ncols - 1} {lappend breaks $c}
    }

    # three gate rows, cut at an inner dummy
    if {$r > 0 && $r < $nrows - 1} {
      set left [expr {$x0 + 10.9}]
      set right [expr {$x0 + ($ncols - 2) * $trim_pitch + 10.9}]
      set spans [list $left]
      foreach c $breaks {
        lappend spans [expr {$x0 + $c * $trim_pitch - $sdx - 0.35}]
        lappend spans [expr {$x0 + $c * $trim_pitch + $sdx + 0.35}]
      }
      lappend spans $right
      foreach level {0 1 2} {
        set yy [expr {$y + 1.6 * $level + 0.25}]
        foreach {a b} $spans {
          set a0 [expr {$a == $left ? $a - 0.23 : $a}]
          set b1 [expr {$b == $right ? $b + 0.23 : $b}]
          rect metal1 $a0 [expr {$yy + $gate0}] $b1 [expr {$yy + $gate1}]
        }
        via1 $left [expr {$yy + ($gate0 + $gate1) / 2.0}]
        via1 $right [expr {$yy + ($gate0 + $gate1) / 2.0}]
      }
    }
  }

  set from [expr {$first + 0.25 + $gate0}]
  for {set c 1} {$c < $ncols - 1} {incr c} {
    set x [expr {$x0 + $c * $trim_pitch}]
    foreach net $tracks {
      set tx [expr {$x + $track0 + [lsearch $tracks $net] * $::track_pitch}]
      track $tx $from [dict get $buses $net]
    }
  }
  foreach c [list 0 [expr {$ncols - 2}]] {
    track [expr {$x0 + $c * $trim_pitch + 10.9}] [expr {$first + 0.25}] [dict get $buses trim_ngate]
  }
  return [list [expr {$xl - 0.8}] [expr {$yb - 0.8}] [expr {$xr + 0.8}] [expr {$yt + 0.8}]]
}

proc bus {net x0 x1 y} {
  rect metal3 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
  box values $x0 [expr {$y - 0.25}] [expr {$x0 + 1.0}] [expr {$y + 0.25}]
  label $net c metal3
  port make
}

# sink array at the origin, shared buses above it, source array above them
set nmos_height [expr {[llength [map_rows $nmos_map]] * (2 * [get nunit hw] + 0.9 + 1.3 + 2 * [get ncasc hw] + [get ncasc gate1] + 0.63)}]
set bus_base [expr {$nmos_height + 4.0}]
set buses [dict create up 1 gate iref]
set i 0
foreach net $shared_buses {
  dict set buses $net [expr {$bus_base + $i * $bus_pitch}]
  incr i
}
set nmos_box [mirror_array $nmos_map 0 0 nunit ncopy ncasc ncopycasc $nmos_nets $nmos_tracks $nmos_track0 p $buses]
if {[lindex $nmos_box 3] + 1.0 > $bus_base} {error "sink array reaches the bus field"}

set bus_top [expr {$bus_base + ([llength $shared_buses] - 1) * $bus_pitch}]
dict set buses up 0
dict set buses gate src_gate
set pmos_box [mirror_array $pmos_map 0 [expr {$bus_top + 6.0}] punit punit pcasc pcasc $pmos_nets $pmos_tracks $pmos_track0 n $buses]

set bus_left [expr {min([lindex $nmos_box 0], [lindex $pmos_box 0])}]
set bus_right [expr {max([lindex $nmos_box 2], [lindex $pmos_box 2])}]
foreach net $shared_buses {
  bus $net $bus_left $bus_right [dict get $buses $net]
}

# trim array beside the sink array, sharing its ring edge
set trim_x0 [expr {[lindex $nmos_box 2] - 0.8 + 0.8 + 10.0 + 2.2}]
set trim_rows [llength [map_rows $trim_map]]
set trim_buses [dict create]
set trim_bus_base [expr {$trim_rows * 5.5 + 4.0}]
set i 0
foreach net $trim_tracks {
  dict set trim_buses $net [expr {$trim_bus_base + $i * $bus_pitch}]
  incr i
}
set trim_box [trim_array $trim_map $trim_x0 0 $trim_nets $trim_tracks $trim_track0 $trim_buses]
foreach net $trim_tracks {
  bus $net [lindex $trim_box 0] [lindex $trim_box 2] [dict get $trim_buses $net]
}

# supply labels on the rings
lassign $nmos_box x0 y0 x1 y1
box values [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x0 + 0.7}] [expr {$y0 + 0.7}]
label vss c metal1
port make
lassign $pmos_box x0 y0 x1 y1
box values [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x0 + 0.7}] [expr {$y0 + 0.7}]
label vdd c metal1
port make

# outlines for the layout notes
foreach {name outline} [list sink $nmos_box source $pmos_box trim $trim_box] {
  lassign $outline x0 y0 x1 y1
  puts [format "%s array: %.1f um by %.1f um" $name [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "ample_core: %.1f um by %.1f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
file mkdir build/layout
gds write build/layout/ample_core.gds
quit -noprompt
