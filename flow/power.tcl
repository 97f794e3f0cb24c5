proc setting { name default } {
  if { [info exists ::env($name)] && $::env($name) ne "" } {
    return $::env($name)
  }
  return $default
}

proc fail { message } {
  puts stderr "controller power: $message"
  exit 1
}

set work [setting FLOW_WORK build/flow]
set vcd [setting ACTIVITY_VCD build/logic/activity.vcd]
set output [setting POWER_FILE build/controller/power_uw.txt]
set results $work/results/ihp-sg13g2/autoscip_ctrl/base
if { [setting FLOW_HOME ""] eq "" } {
  fail "FLOW_HOME is not set"
}
set liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib

foreach file [list $results/6_final.odb $results/6_final.sdc $results/6_final.spef $liberty $vcd] {
  if { ![file isfile $file] } {
    fail "$file is missing"
  }
}

# ROUTED DESIGN AT 1.2 V
read_db $results/6_final.odb
read_liberty $liberty
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# ACTIVITY
# read_vcd matches only the ports of the flat netlist, so an RTL dump leaves every register to
# propagation from the inputs, which puts no switching at all on the logic while the inputs are
# still. Every register is annotated here from its own signal in the dump instead.
read_vcd -scope autoscip_tb/ctrl $vcd
sta::with_output_to_variable annotation { report_activity_annotation }
if { ![regexp -line {^vcd\s+(\d+)} $annotation -> annotated] } {
  fail "no annotation count from $vcd"
}
set ports [expr { [llength [all_inputs]] + [llength [all_outputs]] }]
if { $annotated < $ports } {
  fail "$vcd annotates $annotated pins, fewer than the $ports signal ports"
}

proc time_unit { text } {
  if { ![regexp {^\s*(\d+)\s*(s|ms|us|ns|ps|fs)\s*$} $text -> count unit] } {
    fail "timescale '$text' not understood"
  }
  set scale [dict get {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]
  return [expr { $count * $scale }]
}

# Returns a dictionary from each bit of the scope's own signals to its toggle density in
# transitions per ns and its duty.
proc register_activity { path scope } {
  set stream [open $path r]
  set tokens [regexp -all -inline {\S+} [read $stream]]
  close $stream

  set unit 1e-9
  set stack {}
  set signals [dict create]
  set now 0
  set first ""
  set count [llength $tokens]
  for { set index 0 } { $index < $count } { incr index } {
    set token [lindex $tokens $index]
    switch -glob -- $token {
      {$timescale} {
        set text ""
        while { [set word [lindex $tokens [incr index]]] ne {$end} } {
          append text $word
        }
        set unit [time_unit $text]
      }
      {$scope} {
        lappend stack [lindex $tokens [incr index 2]]
        incr index
      }
      {$upscope} {
        set stack [lrange $stack 0 end-1]
        incr index
      }
      {$var} {
        set width [lindex $tokens [incr index 2]]
        set code [lindex $tokens [incr index]]
        set name [lindex $tokens [incr index]]
        set range [lindex $tokens [incr index]]
        if { $range ne {$end} } {
          incr index
        } else {
          set range ""
          regexp {^(.+?)(\[[0-9:]+\])$} $name -> name range
        }
        if { [join $stack /] ne $scope } {
          continue
        }
        if { [regexp {^\[(\d+):(\d+)\]$} $range -> msb lsb] } {
          set step [expr { $msb >= $lsb ? -1 : 1 }]
          set names {}
          for { set bit $msb } { [llength $names] < $width } { incr bit $step } {
            lappend names "$name\[$bit\]"
          }
        } elseif { [regexp {^\[(\d+)\]$} $range -> bit] } {
          set names [list "$name\[$bit\]"]
        } else {
          set names [list $name]
        }
        dict set signals $code $names
        foreach bit $names {
          set level($bit) x
          set since($bit) 0
          set toggles($bit) 0
          set high($bit) 0
        }
      }
      {$comment} {
        while { [lindex $tokens [incr index]] ne {$end} } {}
      }
      {$*} {}
      {#*} {
        set now [string range $token 1 end]
        if { $first eq "" } {
          set first $now
        }
      }
      default {
        set kind [string index $token 0]
        if { $kind in {b B} } {
          set change [string tolower [string range $token 1 end]]
          set code [lindex $tokens [incr index]]
        } elseif { $kind in {r R} } {
          incr index
          continue
        } else {
          set change [string tolower $kind]
          set code [string range $token 1 end]
        }
        if { ![dict exists $signals $code] } {
          continue
        }

        # Left-extend a short vector as the format prescribes.
        set names [dict get $signals $code]
        set width [llength $names]
        set pad [expr { [string index $change 0] in {x z} ? [string index $change 0] : 0 }]
        set change [string range "[string repeat $pad $width]$change" end-[expr { $width - 1 }] end]

        foreach bit $names next [split $change ""] {
          if { $level($bit) eq "1" } {
            set high($bit) [expr { $high($bit) + $now - $since($bit) }]
          }
          if { $next ne $level($bit) && $next in {0 1} && $level($bit) in {0 1} } {
            incr toggles($bit)
          }
          set level($bit) $next
          set since($bit) $now
        }
      }
    }
  }
  if { $first eq "" || $now <= $first } {
    fail "$path holds no time span"
  }

  set span [expr { ($now - $first) * $unit * 1e9 }]
  set activity [dict create]
  foreach bit [array names level] {
    if { $level($bit) eq "1" } {
      set high($bit) [expr { $high($bit) + $now - $since($bit) }]
    }
    dict set activity $bit [list [expr { $toggles($bit) / $span }] [expr { $high($bit) * $unit * 1e9 / $span }]]
  }
  return $activity
}

set activity [register_activity $vcd autoscip_tb/ctrl]
set registers 0
foreach cell [get_cells *] {
  if { ![regexp {^(.+)\$_[A-Z0-9_]+_$} [get_full_name $cell] -> register] } {
    continue
  }
  if { ![dict exists $activity $register] } {
    fail "$vcd has no signal for the register $register"
  }
  lassign [dict get $activity $register] density duty
  set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] \
    -density $density -duty $duty
  incr registers
}
if { $registers == 0 } {
  fail "no register found in the routed netlist"
}
puts "annotated $registers registers from $vcd"

# REPORT
report_power
set total_uw [expr { [lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6 }]
file mkdir [file dirname $output]
set stream [open $output w]
puts $stream [format "%.2f uW total power of the routed controller at 1.2 V and 13.824 MHz, activity from %s" \
  $total_uw $vcd]
close $stream
puts [format "controller power %.2f uW" $total_uw]
