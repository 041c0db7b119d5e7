# xschem set-up, SG13G2 leaf cells

# Give it to xschem by absolute path (--rcfile), because xschem does not resolve a relative one.

# Take the folder before the kit's rc runs, because that rc reads [info script] for itself
set olarect_dir [file dirname [file normalize [info script]]]

# Load the kit
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "olarect xschemrc: PDK_ROOT is not set; the ihp-sg13g2 kit cannot be found"
  exit 1
}
# The kit's rc builds its model and menu paths from PDK, which the shell may have set to another kit
# (sky130A), so PDK is set to this kit for the xschem process only.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$olarect_dir
# The kit-neutral testbenches and their rect5 symbol
append XSCHEM_LIBRARY_PATH :[file normalize $olarect_dir/../tb]
# A batch netlister needs no waveform-viewer server, and parallel runs would contend for its port.
set bespice_listen_port {}

# Read the sizes
# xschem writes w=? for a size that is not set, so a missing sizes file stops the run here. The file is
# sourced rather than passed with --tcl, because the netlister does not see globals set by --tcl.
if {[info exists env(OLARECT_SIZES)] && $env(OLARECT_SIZES) ne {}} {
  set olarect_sizes $env(OLARECT_SIZES)
} else {
  set olarect_sizes [file normalize $olarect_dir/../../build/sg13g2/xschem/sizes.tcl]
}
if {![file readable $olarect_sizes]} {
  puts stderr "olarect xschemrc: sizes file $olarect_sizes is missing; run `olarect sizes --kit sg13g2` first"
  exit 1
}
source $olarect_sizes

# Check every size the schematics read
# A size is read as $::name, or as $\{::name\}u where a unit follows (xschem escapes the braces), and the
# pattern takes both.
foreach olarect_sch [glob -nocomplain -directory $olarect_dir *.sch] {
  set olarect_handle [open $olarect_sch]
  set olarect_text [read $olarect_handle]
  close $olarect_handle
  foreach {olarect_match olarect_name} [regexp -all -inline {\$(?:\\\{)?::([A-Za-z0-9_]+)} $olarect_text] {
    if {![info exists ::$olarect_name]} {
      puts stderr "olarect xschemrc: [file tail $olarect_sch] reads $olarect_name, which $olarect_sizes does not set; run `olarect sizes --kit sg13g2` again"
      exit 1
    }
  }
}
