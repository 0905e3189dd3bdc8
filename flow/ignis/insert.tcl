source $::env(IGNIS_PLATFORM_TCL)

# fillers go in here, before global routing, because after detailed routing a filler's VGND bar would
# land on a signal wire on met1 track 1

namespace eval ::ignis::insert {}

proc ::ignis::insert::physical { inst } {
  set name [[$inst getMaster] getName]
  expr { $name in $::ignis::tap || $name in $::ignis::fill }
}

proc ::ignis::insert::row_insts { block row } {
  set box [$row getBBox]
  set found {}
  foreach inst [$block getInsts] {
    if { ![$inst isPlaced] } {
      continue
    }
    set ibox [$inst getBBox]
    if { [$ibox yMin] == [$box yMin] && [$ibox xMin] >= [$box xMin] && [$ibox xMax] <= [$box xMax] } {
      lappend found $inst
    }
  }
  return $found
}

# nearest switch driver by row distance, then by x
proc ::ignis::insert::driver_net { block x y } {
  set best {}
  set best_cost {}
  foreach name $::env(IGNIS_SWITCH_NETS) {
    set net [$block findNet $name]
    if { $net == "NULL" } {
      error "IGNIS_SWITCH_NETS names $name, which is not a net of the design"
    }
    set source {}
    foreach iterm [$net getITerms] {
      if { [$iterm isOutputSignal] } {
        set source [$iterm getInst]
      }
    }
    if { $source == {} } {
      error "switch net $name has no driver"
    }
    set box [$source getBBox]
    set cost [list [expr { abs([$box yMin] - $y) }] [expr { abs([$box xMin] - $x) }]]
    if { $best_cost == {} || [lindex $cost 0] < [lindex $best_cost 0] ||
         ([lindex $cost 0] == [lindex $best_cost 0] && [lindex $cost 1] < [lindex $best_cost 1]) } {
      set best $net
      set best_cost $cost
    }
  }
  return $best
}

# leftmost free site at or after x, clear of placed taps
proc ::ignis::insert::clear_of_taps { insts x width site } {
  set moved 1
  while { $moved } {
    set moved 0
    foreach inst $insts {
      if { [[$inst getMaster] getName] ni $::ignis::tap } {
        continue
      }
      set box [$inst getBBox]
      if { $x < [$box xMax] && $x + $width > [$box xMin] } {
        set x [$box xMax]
        set moved 1
      }
    }
  }
  return $x
}

proc ::ignis::insert::switches { block } {
  set db [ord::get_db]
  set master [$db findMaster [lindex $::ignis::switch 0]]
  set tap_master [$db findMaster [lindex $::ignis::tap 0]]
  if { $master == "NULL" || $tap_master == "NULL" } {
    error "the platform LEF has no [lindex $::ignis::switch 0] or [lindex $::ignis::tap 0]"
  }
  if { ![info exists ::env(IGNIS_SWITCH_NETS)] || [llength $::env(IGNIS_SWITCH_NETS)] == 0 } {
    error "IGNIS_SWITCH_NETS names no net to drive the row switches"
  }
  set dbu [$block getDefUnits]
  set width [$master getWidth]

  # the tap skip moves a switch by at most one switch and one tap width
  set reach [expr { round($::ignis::ccs_reach_um * $dbu) - $width - [$tap_master getWidth] }]

  set index 0
  set added 0
  foreach row [$block getRows] {
    set insts [row_insts $block $row]
    set logic 0
    foreach inst $insts {
      if { ![physical $inst] } {
        incr logic
      }
    }
    if { $logic == 0 } {
      incr index
      continue
    }
    set box [$row getBBox]
    set x0 [$box xMin]
    set span [expr { [$box xMax] - $x0 }]
    set site [[$row getSite] getWidth]
    set count [expr { int(ceil(double($span) / (2 * $reach))) }]
    for { set k 0 } { $k < $count } { incr k } {
      set centre [expr { $x0 + ($k + 0.5) * $span / $count }]
      set x [expr { $x0 + round(($centre - $width / 2.0 - $x0) / $site) * $site }]
      set x [clear_of_taps $insts $x $width $site]
      if { $x + $width > [$box xMax] } {
        error "row [$row getName]: no room for a switch near [expr { $centre / $dbu }] um"
      }
      set inst [odb::dbInst_create $block $master "ccs_r${index}_$k"]
      $inst setOrient [$row getOrient]
      $inst setLocation $x [$box yMin]
      $inst setPlacementStatus LOCKED
      [$inst findITerm SC] connect [driver_net $block $x [$box yMin]]
      lappend insts $inst
      incr added
    }
    incr index
  }
  puts "ignis: $added row switches in [llength [$block getRows]] rows"
}

proc ::ignis::insert::tie_rows { block } {
  set index 0
  foreach row [$block getRows] {
    set name "VGND_r$index"
    set net [$block findNet $name]
    if { $net == "NULL" } {
      set net [odb::dbNet_create $block $name]
    }
    $net setSigType GROUND
    $net setSpecial
    foreach inst [row_insts $block $row] {
      set iterm [$inst findITerm VGND]
      if { $iterm == "NULL" } {
        error "[$inst getName] ([[$inst getMaster] getName]) has no VGND pin"
      }
      $iterm connect $net
    }
    incr index
  }
}

set block [ord::get_db_block]
::ignis::insert::switches $block
detailed_placement
check_placement -verbose
filler_placement $::ignis::fill
check_placement -verbose
global_connect
::ignis::insert::tie_rows $block
