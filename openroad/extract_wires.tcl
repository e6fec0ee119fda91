#!/usr/bin/env -S openroad -no_init -no_splash -exit

source [file join [file dirname [info script]] .. tcl steps.tcl]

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
