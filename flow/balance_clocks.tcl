# CLOCK BALANCE
# The word clock leaves a clk_2g register, so its registers see the clk_2g tree, the divider and
# their own tree, far later than the clk_2g registers, and every crossing between the two domains
# fails. The divider, the phase ring that feeds it and the reset synchroniser ahead of both are
# clocked from the clk_2g port, before the tree, and buffers are put between the port and the
# tree's root until the rest of clk_2g sees the mean latency of clk_word.

proc mean_latency {clock skip} {
  sta::worst_slack_cmd max
  set total 0.0
  set count 0
  foreach pin [all_registers -clock $clock -clock_pins] {
    if {[get_full_name [get_cells -of_objects $pin]] in $skip} { continue }
    set path [sta::vertex_worst_arrival_path_rf [lindex [$pin vertices] 0] rise max]
    # the word clock is defined inverted on the divider's QN, so its registers rise on its fall
    if {![regexp {([v^]) \(clock (?:prop|ideal)\)} [$path tag] -> mark]} {
      error "clock balance: no clock edge in the path tag [$path tag]"
    }
    set edge [[sta::find_clock $clock] time [expr {$mark eq "^" ? "rise" : "fall"}]]
    set total [expr {$total + [$path arrival] - $edge}]
    incr count
  }
  return [expr {$total / $count}]
}

# EARLY REGISTERS
set early {}
foreach pattern {gearbox.word_clock$* gearbox.phase\[*\]$* rst_2g_sync\[*\]$*} {
  foreach cell [get_cells $pattern] {
    # the tie cells beside each register carry its name too
    set clock_pin [get_pins -of_objects $cell -filter "direction == input && is_clock"]
    if {[llength $clock_pin] != 1} { continue }
    lappend early [get_full_name $cell]
    disconnect_pin [get_full_name [get_nets -of_objects $clock_pin]] $clock_pin
    connect_pin clk_2g $clock_pin
  }
}
if {[llength $early] != 7} {
  error "clock balance: expected the divider, four phase and two reset registers, found $early"
}

# DELAY AHEAD OF THE ROOT
set block [ord::get_db_block]
set root_location [[$block findInst clkbuf_0_clk_2g] getLocation]
set microns [$block getDbUnitsPerMicron]
set location [list [expr {[lindex $root_location 0] / double($microns)}] [expr {[lindex $root_location 1] / double($microns)}]]
namespace eval ::rx_balance { variable count 0 }
set ::rx_balance::tree_root [get_pins clkbuf_0_clk_2g/A]

# One buffer is measured first, then most of the rest are put in at once and the last one by one.
proc latency_gap {early} {
  estimate_parasitics -placement
  set word [mean_latency clk_word {}]
  set fast [mean_latency clk_2g $early]
  puts [format "clock balance: clk_2g %.1f ps, clk_word %.1f ps" [expr {$fast * 1e12}] [expr {$word * 1e12}]]
  return [expr {$word - $fast}]
}

# The flow sources this file inside a procedure, so the chain's input pin is kept in a namespace.
proc add_delay {count location} {
  for {set index 0} {$index < $count} {incr index} {
    # insert_buffer without a name crashes this OpenROAD
    incr ::rx_balance::count
    insert_buffer -buffer_cell BUFx4_ASAP7_75t_R -load_pins $::rx_balance::tree_root -location $location \
      -buffer_name clock_balance_$::rx_balance::count
    set driver [get_pins -of_objects [get_nets -of_objects $::rx_balance::tree_root] -filter "direction == output"]
    set ::rx_balance::tree_root [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
  }
}

set gap [latency_gap $early]
add_delay 1 $location
set next [latency_gap $early]
set step [expr {$gap - $next}]
if {$step <= 0} { error "clock balance: a buffer ahead of the root added no latency" }
add_delay [expr {max(0, int(round(0.8 * $next / $step)))}] $location
set gap [latency_gap $early]
for {set extra 0} {$gap > 0.6 * $step && $extra < 12} {incr extra} {
  add_delay 1 $location
  set gap [latency_gap $early]
}
if {abs($gap) > 0.6 * $step} {
  error "clock balance: clk_word stays [format %.1f [expr {$gap * 1e12}]] ps from clk_2g"
}
