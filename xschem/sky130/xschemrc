# xschem set-up of the SKY130 leaf schematics: the kit's own rc, this folder, then the sizes.
# Give it to xschem by absolute path (--rcfile), since xschem does not resolve a relative one.

# Taken before the kit's rc is sourced, because that rc reads [info script] for itself.
set olarect_dir [file dirname [file normalize [info script]]]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "olarect xschemrc: PDK_ROOT is not set; the sky130A kit cannot be found"
  exit 1
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$olarect_dir
# The kit-neutral testbenches and their rect5 symbol
append XSCHEM_LIBRARY_PATH :[file normalize $olarect_dir/../tb]
# A batch netlister needs no waveform-viewer server, and parallel runs would contend for its port.
set bespice_listen_port {}

# The sizes are Tcl globals written from the design record by `olarect sizes`; the schematics'
# tcleval() attributes read them while netlisting. Sourced here, because globals set by --tcl
# are not seen by the netlister. Without them xschem would write W=? into the netlist, so a
# missing file stops the run before any netlist is written.
if {[info exists env(OLARECT_SIZES)] && $env(OLARECT_SIZES) ne {}} {
  set olarect_sizes $env(OLARECT_SIZES)
} else {
  set olarect_sizes [file normalize $olarect_dir/../../build/sky130/xschem/sizes.tcl]
}
if {![file readable $olarect_sizes]} {
  puts stderr "olarect xschemrc: sizes file $olarect_sizes is missing; run `olarect sizes --kit sky130` first"
  exit 1
}
source $olarect_sizes

# A sizes file older than the schematics would also give W=?, so every size that a schematic here
# reads must be defined before netlisting starts.
foreach olarect_sch [glob -nocomplain -directory $olarect_dir *.sch] {
  set olarect_fh [open $olarect_sch]
  set olarect_text [read $olarect_fh]
  close $olarect_fh
  foreach {olarect_ref olarect_name} [regexp -all -inline {\$::([A-Za-z0-9_]+)} $olarect_text] {
    if {![info exists ::$olarect_name]} {
      puts stderr "olarect xschemrc: [file tail $olarect_sch] reads $olarect_name, which $olarect_sizes does not set; run `olarect sizes --kit sky130` again"
      exit 1
    }
  }
}
