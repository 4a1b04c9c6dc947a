# Pixel core layout

# Amplifier sizes, from the amplifier's netlist: total width, length and fingers (um)
set amp {
  tail    {w 2.5  l 10 nf 1}
  casb    {w 5    l 3  nf 2}
  pair    {w 10   l 8  nf 2 rows 2}
  top     {w 0.5  l 16 nf 1}
  fbsrc   {w 0.5  l 8  nf 1}
  fbias   {w 0.5  l 4  nf 1}
  fold    {w 8    l 2  nf 2}
  load    {w 6    l 12 nf 1}
  drive   {w 4    l 4  nf 1}
  source  {w 1    l 4  nf 1}
  comp    {w 28   l 28}
  zero    {w 0.35 l 40}
}

# Set the grid and pitches
set track 0.42
set spine_pitch 0.7
set head 2.16
set margin 0.45

# Paint on the 5 nm grid, and draw MIM capacitors
source [file join [file dirname [info script]] shapes.tcl]

# Draw vias with their metal pads
proc via1 {x y} {
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
  rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}

proc via2 {x y} {
  rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
  rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
  rect metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}

proc via3 {x y} {
  rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  rect metal3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
  rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# Measure row items
proc raise {item} {
  set at [expr {[lindex $item 0] eq "mos" ? 7 : 4}]
  return [expr {[llength $item] > $at ? [lindex $item $at] : 0}]
}

proc item_width {item} {
  switch [lindex $item 0] {
    mos {
      lassign $item kind fet w l strips gates
      set n [llength $gates]
      return [expr {($n + 1) * 0.29 + $n * $l}]
    }
    tap { return 0.29 }
    gap { return [lindex $item 1] }
    res { return [expr {[llength [lindex $item 1]] * ([lindex $item 3] + 0.48) - 0.48}] }
  }
}

proc item_height {item} {
  switch [lindex $item 0] {
    mos { return [expr {[lindex $item 2] + [raise $item]}] }
    tap { return [expr {[lindex $item 3] + [raise $item]}] }
    res { return [expr {2 * $::head + [lindex $item 4] - 0.16 + 2 * $::margin}] }
    default { return 0 }
  }
}

# Draw one island of fingers on shared diffusion
# Gate contacts sit below the island and strips run up through it, so a row needs no metal1 crossing.
proc draw_mos {x0 y0 fet w l strips gates} {
  set diff [expr {[string match n* $fet] ? "ndiff" : "pdiff"}]
  set cont [expr {[string match n* $fet] ? "ndiffc" : "pdiffc"}]
  set n [llength $gates]
  set pitch [expr {0.29 + $l}]
  # Keep gate contacts 0.235 um from P+ diffusion (licon.9)
  set c [expr {[string match n* $fet] ? 0.19 : 0.24}]
  rect $diff $x0 $y0 [expr {$x0 + [item_width [list mos $fet $w $l $strips $gates]]}] [expr {$y0 + $w}]
  set pins {}
  for {set k 0} {$k <= $n} {incr k} {
    set xs [expr {$x0 + $k * $pitch}]
    rect $cont [expr {$xs+0.06}] [expr {$y0+0.06}] [expr {$xs+0.23}] [expr {$y0+$w-0.06}]
    rect locali [expr {$xs+0.06}] [expr {$y0-0.02}] [expr {$xs+0.23}] [expr {$y0+$w+0.02}]
    rect viali [expr {$xs+0.06}] [expr {$y0+0.06}] [expr {$xs+0.23}] [expr {$y0+$w-0.06}]
    rect metal1 [expr {$xs+0.03}] $y0 [expr {$xs+0.26}] [expr {$y0+$w}]
    lappend pins [list [lindex $strips $k] [expr {$xs+0.145}] $y0 [expr {$y0+$w}] up]
  }
  for {set k 0} {$k < $n} {incr k} {
    set xg [expr {$x0 + 0.29 + $k * $pitch}]
    set xc [expr {$xg + $l / 2.0}]
    set half [expr {max($l, 0.33) / 2.0}]
    set inner [expr {$half - 0.08}]
    rect $fet $xg $y0 [expr {$xg+$l}] [expr {$y0+$w}]
    rect poly $xg [expr {$y0+$w}] [expr {$xg+$l}] [expr {$y0+$w+0.13}]
    rect poly $xg [expr {$y0-$c+0.08}] [expr {$xg+$l}] $y0
    rect poly [expr {$xc-$half}] [expr {$y0-$c-0.25}] [expr {$xc+$half}] [expr {$y0-$c+0.08}]
    rect locali [expr {$xc-$half}] [expr {$y0-$c-0.17}] [expr {$xc+$half}] [expr {$y0-$c}]
    rect polycont [expr {$xc-$inner}] [expr {$y0-$c-0.17}] [expr {$xc+$inner}] [expr {$y0-$c}]
    rect viali [expr {$xc-$inner}] [expr {$y0-$c-0.17}] [expr {$xc+$inner}] [expr {$y0-$c}]
    rect metal1 [expr {$xc-$inner-0.06}] [expr {$y0-$c-0.2}] [expr {$xc+$inner+0.06}] [expr {$y0-$c+0.03}]
    lappend pins [list [lindex $gates $k] $xc [expr {$y0-$c-0.2}] [expr {$y0-$c+0.03}] down]
  }
  return $pins
}

# Draw a body tap strip
proc draw_tap {x0 y0 type net h} {
  set diff [expr {$type eq "ntap" ? "nsubdiff" : "psubdiff"}]
  set cont [expr {$type eq "ntap" ? "nsubdiffcont" : "psubdiffcont"}]
  rect $diff $x0 $y0 [expr {$x0+0.29}] [expr {$y0+$h}]
  rect $cont [expr {$x0+0.06}] [expr {$y0+0.12}] [expr {$x0+0.23}] [expr {$y0+$h-0.12}]
  rect locali [expr {$x0+0.06}] [expr {$y0+0.04}] [expr {$x0+0.23}] [expr {$y0+$h-0.04}]
  rect viali [expr {$x0+0.06}] [expr {$y0+0.12}] [expr {$x0+0.23}] [expr {$y0+$h-0.12}]
  rect metal1 [expr {$x0+0.03}] [expr {$y0+0.06}] [expr {$x0+0.26}] [expr {$y0+$h-0.06}]
  return [list [list $net [expr {$x0+0.145}] [expr {$y0+0.06}] [expr {$y0+$h-0.06}] up]]
}

# Draw one resistor segment
# Magic counts 0.08 um of each head in the length, so the body is drawn 0.16 um short.
proc draw_segment {x0 y0 w l} {
  set x1 [expr {$x0 + $w}]
  set top [expr {$y0 + $::head + $l - 0.16}]
  rect xpolycontact $x0 $y0 $x1 [expr {$y0 + $::head}]
  rect ppolyres $x0 [expr {$y0 + $::head}] $x1 $top
  rect xpolycontact $x0 $top $x1 [expr {$top + $::head}]
  foreach yb [list $y0 $top] {
    rect viali [expr {$x0+0.08}] [expr {$yb+0.085}] [expr {$x1-0.08}] [expr {$yb+2.075}]
    rect metal1 [expr {$x0+0.05}] [expr {$yb+0.025}] [expr {$x1-0.05}] [expr {$yb+2.135}]
  }
}

# Draw a resistor array and wire each string in series
# Links alternate between the top and bottom heads. Metal1 links run just beyond the heads and metal2
# links run over them, so two interleaved strings never cross.
proc draw_res {x0 y0 order strings w l} {
  set ybot [expr {$y0 + $::margin}]
  set ytop [expr {$ybot + $::head + $l - 0.16}]
  set pitch [expr {$w + 0.48}]
  set pins {}
  foreach {name spec} $strings {
    lassign $spec first last layer
    set xs {}
    for {set k 0} {$k < [llength $order]} {incr k} {
      if {[lindex $order $k] eq $name} { lappend xs [expr {$x0 + $k * $pitch + $w / 2.0}] }
    }
    foreach x $xs { draw_segment [expr {$x - $w / 2.0}] $ybot $w $l }
    set n [llength $xs]
    lappend pins [list $first [lindex $xs 0] [expr {$ybot + 0.2}] [expr {$ybot + 2.0}] up res]
    for {set k 0} {$k < $n - 1} {incr k} {
      set xa [lindex $xs $k]
      set xb [lindex $xs [expr {$k+1}]]
      set at_top [expr {$k % 2 == 0}]
      set yh [expr {$at_top ? $ytop + 1.08 : $ybot + 1.08}]
      if {$layer eq "metal2"} {
        via1 $xa $yh
        via1 $xb $yh
        rect metal2 $xa [expr {$yh-0.13}] $xb [expr {$yh+0.13}]
      } else {
        set yj [expr {$at_top ? $ytop + $::head + 0.27 : $ybot - 0.27}]
        rect metal1 [expr {$xa-0.15}] $yh [expr {$xa+0.15}] $yj
        rect metal1 [expr {$xb-0.15}] $yh [expr {$xb+0.15}] $yj
        rect metal1 [expr {$xa-0.15}] [expr {$yj-0.15}] [expr {$xb+0.15}] [expr {$yj+0.15}]
      }
    }
    if {$n % 2 == 1} {
      lappend pins [list $last [lindex $xs end] [expr {$ytop + 0.2}] [expr {$ytop + 2.0}] up res]
    } else {
      lappend pins [list $last [lindex $xs end] [expr {$ybot + 0.2}] [expr {$ybot + 2.0}] up res]
    }
  }
  return $pins
}

# Place a row of items and its metal2 tracks
# Gates run on tracks below the row, or below their island when it is raised. Every other net gets one
# track across the devices, where metal2 crosses only metal1 strips and resistor bodies, and spills above
# the row when the row is full.
set tracks {}
set spine_x [dict create]
set wells {}

proc place_row {y x0 items {extra {}}} {
  global tracks track spine_x wells
  set height 0
  set body_lo 0
  set body_hi 100
  set busy {}
  foreach item $items {
    set height [expr {max($height, [item_height $item])}]
    if {[lindex $item 0] eq "res"} {
      # Keep resistor nets over the bodies and every track clear of the metal2 links
      set top [expr {$::margin + $::head + [lindex $item 4] - 0.16}]
      set body_lo [expr {max($body_lo, $::margin + $::head + 0.3)}]
      set body_hi [expr {min($body_hi, $top - 0.3)}]
      if {[string match *metal2* [lindex $item 2]]} { lappend busy [expr {$::margin + 1.08}] [expr {$top + 1.08}] }
    }
  }
  set down {}
  foreach item $items {
    if {[lindex $item 0] eq "mos" && [raise $item] == 0} {
      foreach net [lindex $item 5] { if {$net ni $down} { lappend down $net } }
    }
  }

  # Group devices of one body into one well
  set groups {}
  set group {}
  set x $x0
  foreach item $items {
    set kind [lindex $item 0]
    set width [item_width $item]
    set body ""
    if {$kind eq "mos" && [string match p* [lindex $item 1]]} { set body [lindex $item 6] }
    if {$kind eq "tap" && [lindex $item 1] eq "ntap"} { set body [lindex $item 2] }
    if {$kind ne "gap"} {
      if {$group ne "" && [lindex $group 0] ne $body} {
        lappend groups $group
        set group {}
      }
      if {$body ne ""} {
        set h [item_height $item]
        if {$group eq ""} {
          set group [list $body $x [expr {$x + $width}] $h]
        } else {
          lset group 2 [expr {$x + $width}]
          lset group 3 [expr {max([lindex $group 3], $h)}]
        }
      }
    }
    set x [expr {$x + $width}]
  }
  if {$group ne ""} { lappend groups $group }

  # Keep 1.27 um from other wells in the row below, or join a well of the same net
  set y0 [expr {[llength $down] ? $y + [llength $down] * $track + 0.45 : $y + 0.1}]
  foreach group $groups {
    lassign $group body gx0 gx1
    foreach old $wells {
      lassign $old obody ox0 oy0 ox1 oy1
      set near [expr {$gx1 + 0.18 + 1.27 > $ox0 && $gx0 - 0.18 - 1.27 < $ox1}]
      set joined [expr {$obody eq $body && $gx1 + 0.18 > $ox0 && $gx0 - 0.18 < $ox1}]
      if {$near && !$joined} {
        set y0 [expr {max($y0, $oy1 + 1.27 + 0.18)}]
      }
    }
  }
  set painted {}
  foreach group $groups {
    lassign $group body gx0 gx1 h
    set wx0 [expr {$gx0 - 0.18}]
    set wx1 [expr {$gx1 + 0.18}]
    set wy0 [expr {$y0 - 0.18}]
    set wy1 [expr {$y0 + $h + 0.18}]
    rect nwell $wx0 $wy0 $wx1 $wy1
    foreach old $wells {
      lassign $old obody ox0 oy0 ox1 oy1
      if {$obody eq $body && $wx1 > $ox0 && $wx0 < $ox1} {
        rect nwell [expr {max($wx0, $ox0)}] $oy1 [expr {min($wx1, $ox1)}] $wy0
      }
    }
    lappend painted [list $body $wx0 $wy0 $wx1 $wy1]
  }
  set wells $painted

  set x $x0
  set pins {}
  foreach item $items {
    set kind [lindex $item 0]
    set width [item_width $item]
    switch $kind {
      mos {
        lassign $item kind fet w l strips gates
        set lift [raise $item]
        foreach pin [draw_mos $x [expr {$y0 + $lift}] $fet $w $l $strips $gates] {
          if {$lift > 0 && [lindex $pin 4] eq "down"} { set pin [lreplace $pin 4 5 up gate] }
          lappend pins $pin
        }
      }
      tap {
        lassign $item kind type net h
        set pins [concat $pins [draw_tap $x [expr {$y0 + [raise $item]}] $type $net $h]]
      }
      res { set pins [concat $pins [draw_res $x $y0 {*}[lrange $item 1 end]]] }
      gap {
        set k 0
        foreach net [lrange $item 2 end] {
          dict set spine_x $net [expr {$x + 0.5 + $k * $::spine_pitch}]
          incr k
        }
      }
    }
    set x [expr {$x + $width}]
  }

  set pins [concat $pins $extra]

  # Assign the tracks
  # Each net gets one track where all its pins can reach it: resistor ends over the bodies, strips at or
  # above their foot, and the gates of a raised island below it. A net whose pins cannot share one gets
  # a track for each kind and joins them on its spine.
  set slots {}
  for {set ty 0.3} {$ty <= $height - 0.3} {set ty [expr {$ty + $track}]} {
    set free 1
    foreach yb $busy { if {abs($ty - $yb) < 0.42} { set free 0 } }
    if {$free} { lappend slots $ty }
  }
  set windows [dict create]
  foreach pin $pins {
    lassign $pin net px lo hi side kind
    if {$side ne "up"} continue
    switch $kind {
      res { set window [list $body_lo $body_hi] }
      gate { set window [list 0.3 [expr {$lo - $y0 - 0.2}]] }
      head { set window [list 0.3 [expr {[lindex $pin 6] - $y0}]] }
      default { set window [list [expr {$lo - $y0 + 0.16}] 1000] }
    }
    dict lappend windows $net [list $kind {*}$window]
  }
  set groups {}
  dict for {net list} $windows {
    set wlo 0
    set whi 1000
    foreach w $list {
      set wlo [expr {max($wlo, [lindex $w 1])}]
      set whi [expr {min($whi, [lindex $w 2])}]
    }
    if {$wlo <= $whi} {
      lappend groups [list $net * $wlo $whi]
      continue
    }
    foreach kind {res gate head strip} {
      set wlo 0
      set whi 1000
      set any 0
      foreach w $list {
        if {[lindex $w 0] eq $kind || ($kind eq "strip" && [lindex $w 0] ni {res gate head})} {
          set wlo [expr {max($wlo, [lindex $w 1])}]
          set whi [expr {min($whi, [lindex $w 2])}]
          set any 1
        }
      }
      if {$any} { lappend groups [list $net $kind $wlo $whi] }
    }
  }
  set level [dict create]
  set above [expr {$height + 0.45}]
  foreach group [lsort -real -index 3 $groups] {
    lassign $group net kind wlo whi
    set found ""
    foreach ty $slots {
      if {$ty >= $wlo - 1e-6 && $ty <= $whi + 1e-6} { set found $ty; break }
    }
    if {$found ne ""} {
      set slots [lsearch -all -inline -not -exact $slots $found]
    } elseif {$whi >= 1000} {
      set found $above
      set above [expr {$above + $track}]
    } else {
      error "no track for $net in its window $wlo to $whi"
    }
    dict set level [list $net $kind] $found
  }
  set ytop $y0
  foreach pin $pins {
    lassign $pin net px lo hi side kind
    if {$side eq "up"} {
      if {[dict exists $level [list $net *]]} {
        set ty [expr {$y0 + [dict get $level [list $net *]]}]
      } elseif {$kind in {res gate head}} {
        set ty [expr {$y0 + [dict get $level [list $net $kind]]}]
      } else {
        set ty [expr {$y0 + [dict get $level [list $net strip]]}]
      }
    } else {
      set ty [expr {$y + ([llength $down] - 1 - [lsearch $down $net]) * $track + 0.25}]
    }
    if {$ty < $lo + 0.16} {
      rect metal1 [expr {$px-0.13}] $ty [expr {$px+0.13}] [expr {$lo+0.1}]
    } elseif {$ty > $hi - 0.16} {
      rect metal1 [expr {$px-0.13}] [expr {$hi-0.1}] [expr {$px+0.13}] $ty
    }
    via1 $px $ty
    lappend tracks [list $net $ty $px]
    set ytop [expr {max($ytop, $ty + 0.3)}]
  }
  puts "layout: row at [format %.2f $y0] um, [format %.2f $height] um high, [format %.2f [expr {$x - $x0}]] um wide"
  return [list [expr {max($ytop, $y0 + $height)}] $x $y0]
}

# Join the tracks of each net by a metal3 spine
proc route {} {
  global tracks spine_x
  set rows [dict create]
  foreach t $tracks {
    lassign $t net y x
    dict lappend rows [list $net $y] $x
  }
  set spans [dict create]
  dict for {key xs} $rows {
    lassign $key net y
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {[dict exists $spine_x $net]} {
      set sx [dict get $spine_x $net]
      set lo [expr {min($lo, $sx)}]
      set hi [expr {max($hi, $sx)}]
      via2 $sx $y
      dict lappend spans $net $y
    }
    rect metal2 [expr {$lo-0.16}] [expr {$y-0.14}] [expr {$hi+0.16}] [expr {$y+0.14}]
  }
  dict for {net ys} $spans {
    set sx [dict get $spine_x $net]
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [expr {max([tcl::mathfunc::max {*}$ys], $lo + 0.8)}]
    rect metal3 [expr {$sx-0.19}] $lo [expr {$sx+0.19}] $hi
  }
  return $spans
}

# Interleave matched pairs
# Both devices share the source strips and their fingers run ABBA, so each pair is common-centroid.
proc pair_strips {pattern drain_a drain_b source} {
  set strips [list [expr {[lindex $pattern 0] eq "a" ? $drain_a : $drain_b}]]
  for {set k 0} {$k < [llength $pattern]} {incr k} {
    if {$k % 2 == 0} {
      lappend strips $source
    } else {
      lappend strips [expr {[lindex $pattern $k] eq "a" ? $drain_a : $drain_b}]
    }
  }
  return $strips
}

proc pair_gates {pattern gate_a gate_b} {
  set gates {}
  foreach f $pattern { lappend gates [expr {$f eq "a" ? $gate_a : $gate_b}] }
  return $gates
}

proc abba {nf} {
  set pattern {}
  for {set k 0} {$k < $nf} {incr k} { lappend pattern {*}[expr {$k % 2 == 0 ? {a b} : {b a}}] }
  return $pattern
}

proc fingers {nf drain source} {
  set strips {}
  for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$k % 2 == 0 ? $drain : $source}] }
  return $strips
}

proc size {name key} { return [dict get $::amp $name $key] }
proc finger_w {name} { return [expr {[size $name w] / double([size $name nf])}] }

# Start a fresh cell
file delete -force pixel.mag
load pixel -silent
catch {cellname delete "(UNNAMED)"}
units microns
snap internal

# Reserve spines on the left, clear of the compensation capacitor
set channel {vdd ground vbamp code gsense sense inject inject_n mask steer steer_n taila tailb tailb_cas fold1 fold2 diode foldbias stage1 src gate zero}
set k 0
foreach net $channel {
  dict set spine_x $net [expr {0.5 + $k * $spine_pitch}]
  incr k
}
set x0 1.45

# Draw the compensation zero as one segment along the left edge
# The kit adds about 590 Ohm of contact resistance to each segment, so a folded string would read high.
set zero_y [expr {0.1 + $margin}]
set zero_top [expr {$zero_y + $head + [size zero l] - 0.16}]
draw_segment 0.3 $zero_y [size zero w] [size zero l]
set zero_x [expr {0.3 + [size zero w] / 2.0}]

# Place the load and dummy strings, interleaved
set order {}
for {set k 0} {$k < 22} {incr k} { lappend order load dummy }
lassign [place_row 0 $x0 [list \
  [list res $order {load {vdd inj metal1} dummy {vdd dummy metal2}} 0.69 3.68] \
] [list [list stage1 $zero_x [expr {$zero_y + 0.2}] [expr {$zero_y + 2.0}] up head [expr {$zero_top - 0.3}]]]] y row_end
set cell_right $row_end

# Place the logic, degeneration, pass device and steering pair
# The logic sits at the far end from q, since its inject edges must not reach q. The transistors are
# raised so that their gate tracks run under them, beside the resistor heads.
set degeneration [lrepeat 13 unit]
set lift 3.1
lassign [place_row $y $x0 [list \
  [list tap ntap vdd 1.68 $lift] {gap 0.3} \
  [list mos pmos 0.84 0.15 {inject_n vdd} {inject} vdd $lift] {gap 0.3} \
  [list mos pmos 1.68 0.15 {vdd norp} {inject_n} vdd $lift] {gap 0.3} \
  [list mos pmos 1.68 0.15 {norp steer} {mask} vdd $lift] {gap 0.3} \
  [list mos pmos 0.84 0.15 {vdd steer_n} {steer} vdd $lift] {gap 0.3} \
  [list tap ntap vdd 1.68 $lift] {gap 1.2} \
  [list tap ptap ground 1.68 $lift] {gap 0.3} \
  [list mos nmos 0.42 0.15 {inject_n ground} {inject} ground $lift] {gap 0.3} \
  [list mos nmos 0.42 0.15 {steer ground} {inject_n} ground $lift] {gap 0.3} \
  [list mos nmos 0.42 0.15 {ground steer} {mask} ground $lift] {gap 0.3} \
  [list mos nmos 0.42 0.15 {steer_n ground} {steer} ground $lift] {gap 0.3} \
  [list tap ptap ground 1.68 $lift] {gap 0.6} \
  [list res $degeneration {unit {src ground metal1}} 0.69 3.68] {gap 0.6} \
  [list tap ptap ground 2 $lift] {gap 0.4} \
  [list mos nmoslvt 4 1 {src d} {gate} ground $lift] {gap 0.4} \
  [list mos nmos 2 0.5 {inj d dummy} {steer steer_n} ground $lift] {gap 0.4} \
  [list tap ptap ground 2 $lift] \
]] y row_end steering_y

# Place both input pairs, each common-centroid in its own well, and tail B's cascode
# Long pairs take two rows, crossed so that each device has half its fingers in each.
set pair_w [finger_w pair]
set casb_w [finger_w casb]
set pattern [abba [expr {[size pair nf] / [size pair rows]}]]
for {set row 0} {$row < [size pair rows]} {incr row} {
  set items [list \
    [list tap ntap taila $pair_w] {gap 0.3} \
    [list mos pmoslvt $pair_w [size pair l] [pair_strips $pattern fold2 fold1 taila] [pair_gates $pattern code src] taila] {gap 0.3} \
    [list tap ntap taila $pair_w] {gap 1.7} \
    [list tap ntap tailb $pair_w] {gap 0.3} \
    [list mos pmoslvt $pair_w [size pair l] [pair_strips $pattern fold2 fold1 tailb] [pair_gates $pattern gsense sense] tailb] {gap 0.3} \
    [list tap ntap tailb $pair_w] \
  ]
  if {$row == 0} {
    lappend items {gap 1.7} \
      [list tap ntap tailb_cas $casb_w] {gap 0.3} \
      [list mos pmoslvt $casb_w [size casb l] [fingers [size casb nf] tailb_cas tailb] [lrepeat [size casb nf] code] tailb_cas] {gap 0.3} \
      [list tap ntap tailb_cas $casb_w]
  }
  lassign [place_row $y $x0 $items] y
  set pattern [string map {a b b a} $pattern]
}

# Place the folding devices, the load mirror and the second stage
lassign [place_row $y $x0 [list \
  [list tap ptap ground 2] {gap 0.4} \
  [list mos nmoslvt [size fbias w] [size fbias l] {foldbias ground} {foldbias} ground] {gap 0.4} \
  [list mos nmoslvt [finger_w fold] [size fold l] [fingers [size fold nf] diode fold1] [lrepeat [size fold nf] foldbias] ground] {gap 0.4} \
  [list mos nmoslvt [finger_w fold] [size fold l] [fingers [size fold nf] stage1 fold2] [lrepeat [size fold nf] foldbias] ground] {gap 0.4} \
  [list tap ptap ground 2] {gap 0.4} \
  [list mos nmoslvt [size load w] [size load l] {fold1 ground fold2} {diode diode} ground] {gap 0.4} \
  [list tap ptap ground 2] {gap 0.4} \
  [list mos nmoslvt [size drive w] [size drive l] {gate ground} {stage1} ground] {gap 0.4} \
  [list tap ptap ground 2] \
]] y

# Place the tail mirrors side by side and the vbamp sources
lassign [place_row $y $x0 [list \
  [list tap ntap vdd [size tail w]] {gap 0.3} \
  [list mos pmoslvt [size tail w] [size tail l] {taila vdd tailb_cas} {vbamp vbamp} vdd] {gap 0.3} \
  [list mos pmoslvt [size fbsrc w] [size fbsrc l] {vdd foldbias} {vbamp} vdd] {gap 0.3} \
  [list mos pmoslvt [size source w] [size source l] {vdd gate} {vbamp} vdd] {gap 0.3} \
  [list tap ntap vdd [size tail w]] \
]] y

# Place the folding cascode feeds
lassign [place_row $y $x0 [list \
  [list tap ntap vdd 2.1] {gap 0.3} \
  [list mos pmoslvt [size top w] [size top l] {diode vdd} {vbamp} vdd] {gap 0.3} \
  [list tap ntap vdd 2.1] {gap 0.3} \
  [list mos pmoslvt [size top w] [size top l] {vdd stage1} {vbamp} vdd] {gap 0.3} \
  [list tap ntap vdd 2.1] \
] [list [list zero $zero_x [expr {$zero_top + 0.2}] [expr {$zero_top + 2.0}] up]]] y

# Join the string ends to the steering pair at the right edge
# The injection capacitor goes beyond these spines, since its plates keep 1.34 um from metal3 of other nets.
set ix [expr {$cell_right - 2.49}]
dict set spine_x inj [expr {$ix - 1.74}]
dict set spine_x dummy [expr {$ix - 1.74 - $spine_pitch}]

# Wire every net
puts "layout: routing [llength $tracks] track pins"
set spans [route]

# Draw the compensation capacitor over the amplifier
set comp_w [size comp w]
set comp_l [size comp l]
set cx [expr {[dict get $spine_x dummy] - 0.19 - 1.34 - $comp_w - 0.2}]
set cy [expr {$y - $comp_l - 0.4}]
draw_mim $cx $cy $comp_w $comp_l

# Tie its bottom plate to zero and its top plate to the output
set zx [dict get $spine_x zero]
set gx [dict get $spine_x gate]
set ys [dict get $spans zero]
set strap [expr {$cy + 1.0}]
rect metal3 [expr {$zx - 0.19}] [tcl::mathfunc::min {*}$ys $strap] [expr {$zx + 0.19}] [tcl::mathfunc::max {*}$ys [expr {$strap + 0.3}]]
rect metal3 $zx $strap $cx [expr {$strap + 0.3}]
set ys [dict get $spans gate]
set strap [expr {$cy + 3.0}]
rect metal3 [expr {$gx - 0.19}] [tcl::mathfunc::min {*}$ys $strap] [expr {$gx + 0.19}] [tcl::mathfunc::max {*}$ys $strap]
via3 $gx $strap
rect metal4 $gx [expr {$strap - 0.2}] [expr {$cx + 1.0}] [expr {$strap + 0.2}]

# Draw the injection capacitor at the right edge
# It sits beside the steering pair's row, where no track of the row runs under q.
set iy [expr {$steering_y + 4.0}]
draw_mim $ix [expr {$iy - 1.2}] 2.09 2.09
set jx [dict get $spine_x inj]
set ys [dict get $spans inj]
rect metal3 [expr {$jx - 0.19}] [tcl::mathfunc::min {*}$ys $iy] [expr {$jx + 0.19}] [tcl::mathfunc::max {*}$ys $iy]
via3 $jx $iy
rect metal4 $jx [expr {$iy - 0.2}] [expr {$ix + 1.0}] [expr {$iy + 0.2}]

# Label the ports and the inner nets that benches probe
set index 1
foreach net {vdd ground gsense code sense vbamp inject mask} {
  set sx [dict get $spine_x $net]
  set sy [expr {[tcl::mathfunc::min {*}[dict get $spans $net]] + 0.2}]
  box values [um $sx] [um $sy] [um $sx] [um $sy]
  label $net c metal3
  port make $index
  incr index
}
box values [um [expr {$ix + 0.1}]] [um [expr {$iy - 1.0}]] [um [expr {$ix + 0.1}]] [um [expr {$iy - 1.0}]]
label q c metal3
port make $index
foreach net {src gate d inj} {
  set done 0
  foreach t $tracks {
    lassign $t name ty tx
    if {$name ne $net || $done} continue
    # Put the label on bare metal2 beside a via
    set xs {}
    foreach other $tracks {
      lassign $other oname oy ox
      if {abs($oy - $ty) < 0.01} { lappend xs $ox }
    }
    set ends {}
    foreach other $tracks {
      lassign $other oname oy ox
      if {$oname eq $net && abs($oy - $ty) < 0.01} { lappend ends $ox }
    }
    if {[dict exists $spine_x $net]} {
      lappend ends [dict get $spine_x $net]
      lappend xs [dict get $spine_x $net]
    }
    foreach lx [list [expr {$tx + 0.45}] [expr {$tx - 0.45}]] {
      set clear [expr {$lx > [tcl::mathfunc::min {*}$ends] && $lx < [tcl::mathfunc::max {*}$ends]}]
      foreach ox $xs { if {abs($ox - $lx) < 0.4} { set clear 0 } }
      if {$clear} {
        box values [um $lx] [um $ty] [um $lx] [um $ty]
        label $net c metal2
        set done 1
        break
      }
    }
  }
}

# Write the views
select top cell
set bbox [box values]
puts "layout: pixel is [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] by [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
writeall force
gds write pixel.gds
extract all
quit -noprompt
