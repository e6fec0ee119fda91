#!/usr/bin/env -S openroad -no_init -no_splash -exit

proc fail {message} {
  puts "Error: $message"
  exit 1
}

proc setting {name} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    fail "environment variable $name is not set"
  }
  return [string trim $::env($name)]
}

proc step {description script} {
  if {[catch {uplevel 1 $script} result]} {
    regsub {^Error: } $result {} result
    fail "$description: $result"
  }
  return $result
}

set technology [setting TECHNOLOGY_LEF]
set def [setting DEF]
set rules [setting RULES]
set spef [setting SPEF]

# LAYOUT
step "reading LEF $technology" {read_lef $technology}
step "reading DEF $def" {read_def $def}

# EXTRACTION
step "defining the corner" {define_process_corner -ext_model_index 0 X}
step "extracting with $rules" {extract_parasitics -ext_model_file $rules}
step "writing SPEF $spef" {write_spef $spef}
