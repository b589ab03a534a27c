# The kit's set-up reads PDK from the environment, so the kit is named here
# to override any other PDK set in the shell.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

# Each cell netlists as a .subckt with its ports in sim_pinnumber order
set top_is_subckt 1

# A symbol that is not found netlists as a device with no pins, so the
# netlisting run calls this to fail instead
proc exit_on_missing_symbol {} {
  foreach symbol [xschem symbols] {
    if {![file exists [abs_sym_path [lindex $symbol 1]]]} { exit 1 }
  }
}
