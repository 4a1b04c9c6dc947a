# Layout shapes

# Paint on the 5 nm grid
proc um {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
  box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
  paint $layer
}

# Place the metal of a MIM capacitor's plates
# The bottom plate is metal3 and the top-plate contact is covered by metal4.
proc mim_bottom_metal {x y w l} {
  return [list $x $y [expr {$x + $w + 0.4}] [expr {$y + $l + 0.4}]]
}

proc mim_top_metal {x y w l} {
  return [list [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $w + 0.005}] [expr {$y + $l + 0.005}]]
}

# Draw a MIM capacitor
proc draw_mim {x y w l} {
  rect metal3 {*}[mim_bottom_metal $x $y $w $l]
  rect mimcap [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2 + $w}] [expr {$y + 0.2 + $l}]
  rect mimcapcontact [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $w}] [expr {$y + $l}]
  rect metal4 {*}[mim_top_metal $x $y $w $l]
}
