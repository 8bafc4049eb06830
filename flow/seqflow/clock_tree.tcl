# The tree is built here, and clock_tree_synthesis then skips the clock. The
# tree builder hung the clock gate on a net of its own and delayed the
# registers to balance it against the gated branch, which cost the phase
# outputs about 0.3 ns at the slow corner.

set max_fanout 8

proc clock_sinks { net } {
  set sinks {}
  foreach iterm [$net getITerms] {
    if { [$iterm isInputSignal] } {
      lappend sinks $iterm
    }
  }
  return $sinks
}

proc sink_x { iterm } {
  return [lindex [[$iterm getInst] getLocation] 0]
}

proc sink_y { iterm } {
  return [lindex [[$iterm getInst] getLocation] 1]
}

proc compare_x { a b } {
  return [expr { [sink_x $a] - [sink_x $b] }]
}

proc compare_y { a b } {
  return [expr { [sink_y $a] - [sink_y $b] }]
}

# groups of at most size sinks, in two columns by x and then in rows by y
proc cluster { sinks size } {
  set count [llength $sinks]
  set groups [expr { ($count + $size - 1) / $size }]
  set columns [expr { min($groups, 2) }]
  set by_x [lsort -command compare_x $sinks]
  set result {}
  set start 0
  set groups_left $groups
  for {set column 0} {$column < $columns} {incr column} {
    set column_groups [expr { ($groups_left + $columns - $column - 1) / ($columns - $column) }]
    set end [expr { $start + ($count - $start) * $column_groups / $groups_left }]
    set part [lsort -command compare_y [lrange $by_x $start [expr { $end - 1 }]]]
    set part_count [llength $part]
    for {set group 0} {$group < $column_groups} {incr group} {
      set first [expr { $group * $part_count / $column_groups }]
      set last [expr { ($group + 1) * $part_count / $column_groups - 1 }]
      lappend result [lrange $part $first $last]
    }
    set start $end
    set groups_left [expr { $groups_left - $column_groups }]
  }
  return $result
}

proc centroid { iterms } {
  set x 0.0
  set y 0.0
  foreach iterm $iterms {
    set x [expr { $x + [sink_x $iterm] }]
    set y [expr { $y + [sink_y $iterm] }]
  }
  set scale [expr { [llength $iterms] * [[ord::get_db_tech] getDbUnitsPerMicron] }]
  return [list [expr { $x / $scale }] [expr { $y / $scale }]]
}

proc sta_pins { iterms } {
  set pins {}
  foreach iterm $iterms {
    lappend pins [get_pins "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"]
  }
  return $pins
}

# one buffer of cell in front of each group, placed at its centroid
proc buffer_groups { net groups cell prefix } {
  set buffers {}
  set index 0
  foreach group $groups {
    set buffer [insert_buffer -buffer_cell $cell -net [get_nets [$net getName]] \
      -load_pins [sta_pins $group] -location [centroid $group] \
      -buffer_name "${prefix}_$index" -net_name "${prefix}_${index}_clock"]
    lappend buffers [[ord::get_db_block] findInst [get_full_name $buffer]]
    incr index
  }
  return $buffers
}

set block [ord::get_db_block]
set clock_port [$block findBTerm clk]
if { $clock_port eq "NULL" || [$clock_port getNet] eq "NULL" } {
  error "clock_tree: no net on port clk"
}
set root_net [$clock_port getNet]

# sinks of the port: registers and clock gates, nothing else
set gates {}
set registers {}
foreach iterm [clock_sinks $root_net] {
  set master [[[$iterm getInst] getMaster] getName]
  if { $master eq "sg13g2_lgcp_1" } {
    lappend gates [$iterm getInst]
  } elseif { [string match sg13g2_*df* $master] && [[$iterm getMTerm] getName] eq "CLK" } {
    lappend registers $iterm
  } else {
    error "clock_tree: unexpected clock sink [[$iterm getInst] getName] ($master)"
  }
}

# leaves behind each clock gate
set tree_buffers {}
set index 0
foreach gate $gates {
  set gated_net [[$gate findITerm GCLK] getNet]
  lappend tree_buffers {*}[buffer_groups $gated_net \
    [cluster [clock_sinks $gated_net] $max_fanout] sg13g2_buf_8 "gated_leaf_$index"]
  incr index
}

# leaves of the main registers
set leaves [buffer_groups $root_net [cluster $registers $max_fanout] sg13g2_buf_8 clock_leaf]
lappend tree_buffers {*}$leaves

# root
# The clock gate hangs on the root itself. On a leaf it would clock the
# capture registers too late, and on the CLK port its enable, launched from a
# leaf, would miss setup.
set root_loads [concat [lmap leaf $leaves { $leaf findITerm A }] \
  [lmap gate $gates { $gate findITerm CLK }]]
if { [llength $root_loads] > $max_fanout } {
  error "clock_tree: the root would drive [llength $root_loads] loads"
}
set root [insert_buffer -buffer_cell sg13g2_buf_16 -net [get_nets [$root_net getName]] \
  -load_pins [sta_pins $root_loads] -location [centroid $root_loads] \
  -buffer_name clock_root -net_name clock_root_clock]
lappend tree_buffers [$block findInst [get_full_name $root]]

# The resizer leaves the tree as built, and the tree builder skips the clock,
# because it skips every net below a skipped root.
foreach inst $tree_buffers {
  set_dont_touch [get_cells [$inst getName]]
}
set_cts_config -skip_nets [$root_net getName]
set_propagated_clock [all_clocks]

puts "clock_tree: [llength $registers] registers and [llength $gates] clock gates on\
  [llength $tree_buffers] buffers"
