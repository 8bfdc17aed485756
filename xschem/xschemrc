# kit symbols, then the project's own cells
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "PDK_ROOT is not set"
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# the kit's rc opens a TCP port for an external waveform viewer, and batch
# runs started together would contend for it, so the port stays closed
set bespice_listen_port {}
