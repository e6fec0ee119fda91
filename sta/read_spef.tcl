#!/usr/bin/env -S sta -no_init -no_splash -exit

source [file join [file dirname [info script]] .. tcl steps.tcl]

set libraries [regexp -all -inline {\S+} [setting LIBERTY]]
set verilog [setting VERILOG]
set top [setting TOP]
set spef [setting SPEF]

# LIBERTY
foreach library $libraries {
  step "reading Liberty $library" {read_liberty $library}
}

# NETLIST
step "reading Verilog $verilog" {read_verilog $verilog}
if {![step "linking $top" {link_design $top}]} {
  fail "linking $top failed"
}

# PARASITICS
if {![step "reading SPEF $spef" {read_spef $spef}]} {
  fail "reading SPEF $spef failed"
}

# ANNOTATION
report_parasitic_annotation -report_unannotated

# Nets on top-level ports carry no parasitics, so the caller checks the
# drivers of the internal nets against the report above.
foreach net [get_nets *] {
  set name [get_full_name $net]
  if {[llength [get_ports -quiet $name]] > 0} {
    continue
  }
  set drivers {}
  foreach pin [sta::net_driver_pins $net] {
    lappend drivers [get_full_name $pin]
  }
  puts "internal net $name driven by [join $drivers { }]"
}
