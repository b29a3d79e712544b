#-------------------------------------------------------------------------------
# to_spice.tcl   gate-level Verilog to a SPICE subcircuit of sg13g2 cells
#-------------------------------------------------------------------------------
# Reads the structural netlist written by Yosys (write_verilog -noattr) and the
# kit's cell SPICE for the pin order of every cell. Bus bits become NAME_BIT,
# buses are listed MSB first, and VDD VSS close the port list.

proc spice_net {name} {
  set name [string trim $name]
  set name [string trimleft $name "\\"]
  if {[regexp {^(.+)\[(\d+)\]$} $name -> base bit]} {
    return "${base}_$bit"
  }
  return $name
}

proc cell_pins {spice_file} {
  set handle [open $spice_file r]
  set text [read $handle]
  close $handle
  regsub -all {\n\+} $text { } text
  set pins [dict create]
  foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
      set order {}
      foreach word $rest {
        if {[string first "=" $word] < 0} { lappend order $word }
      }
      dict set pins $cell $order
    }
  }
  return $pins
}

proc to_spice {verilog_file spice_file out_file} {
  set pins [cell_pins $spice_file]

  set handle [open $verilog_file r]
  set text [read $handle]
  close $handle
  regsub -all {/\*.*?\*/} $text {} text
  regsub -all {//[^\n]*} $text {} text

  # module and ports
  if {![regexp {module\s+(\S+)\s*\(([^;]*)\)\s*;} $text -> module port_text]} {
    error "to_spice: no module header in $verilog_file"
  }
  set ports {}
  foreach port [split $port_text ","] {
    set port [string trim $port]
    set range ""
    regexp "(input|output|inout)\\s+(\\\[\\d+:\\d+\\\])?\\s*\\\\?[string map {\[ \\\[ \] \\\]} $port]\\s*;" \
      $text -> direction range
    if {$range ne "" && [regexp {\[(\d+):(\d+)\]} $range -> msb lsb]} {
      set step [expr {$msb >= $lsb ? -1 : 1}]
      for {set bit $msb} {$bit != $lsb + $step} {incr bit $step} {
        lappend ports [spice_net "$port\[$bit\]"]
      }
    } else {
      lappend ports [spice_net $port]
    }
  }

  if {[regexp {\massign\M} $text]} {
    error "to_spice: $verilog_file still holds assign statements"
  }

  # cell instances
  set lines {}
  set unused 0
  foreach {match cell instance body} [regexp -all -inline \
      {(sg13g2_\w+)\s+(\S+)\s*\(((?:[^;])*?)\)\s*;} $text] {
    if {![dict exists $pins $cell]} {
      error "to_spice: cell $cell not found in $spice_file"
    }
    set connection [dict create VDD VDD VSS VSS]
    foreach {pin_match pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $body] {
      if {[string trim $net] eq ""} {
        set net "unused_[incr unused]"
      }
      if {[regexp {^\d+'} [string trim $net]]} {
        error "to_spice: constant on $instance.$pin, run hilomap first"
      }
      dict set connection $pin [spice_net $net]
    }
    set nodes {}
    foreach pin [dict get $pins $cell] {
      if {![dict exists $connection $pin]} {
        error "to_spice: $instance has no connection on $pin"
      }
      lappend nodes [dict get $connection $pin]
    }
    lappend lines "x[spice_net $instance] [join $nodes] $cell"
  }

  set handle [open $out_file w]
  puts $handle "*-------------------------------------------------------------------------------"
  puts $handle "* [file tail $out_file]   generated from [file tail $verilog_file], do not edit"
  puts $handle "*-------------------------------------------------------------------------------"
  puts $handle "* Written by logic/to_spice.tcl from the Yosys netlist. Cells are sg13g2"
  puts $handle "* standard cells, [llength $lines] instances."
  puts $handle ""
  set header ".subckt $module"
  set line $header
  foreach node [concat $ports VDD VSS] {
    if {[string length "$line $node"] > 100} {
      puts $handle $line
      set line "+"
    }
    append line " $node"
  }
  puts $handle $line
  foreach line $lines { puts $handle $line }
  puts $handle ".ends $module"
  close $handle
}
