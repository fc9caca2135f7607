yosys -import

foreach name {CTRL_LIBERTY CTRL_FLOW_CONFIG CTRL_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "synth_ctrl: environment variable $name is not set"
  }
}
set liberty $::env(CTRL_LIBERTY)
set out $::env(CTRL_OUT)

# dont-use cells of the flow's sky130hd platform
set handle [open $::env(CTRL_FLOW_CONFIG)]
set config [read $handle]
close $handle
set dont_use {}
if {![regexp {export DONT_USE_CELLS \+= \\\n((?:[^\n]*\\\n)*[^\n]*)} $config -> block]} {
  error "synth_ctrl: no DONT_USE_CELLS block in $::env(CTRL_FLOW_CONFIG)"
}
foreach cell [string map {\\ " "} $block] {
  lappend dont_use -dont_use $cell
}
if {[llength $dont_use] == 0} {
  error "synth_ctrl: empty DONT_USE_CELLS list"
}
log "synth_ctrl: [expr {[llength $dont_use] / 2}] dont-use cells"

# elaboration
read_liberty -lib $liberty
read_slang rtl/tayro_ctrl.sv
hierarchy -check -top tayro_ctrl
synth -top tayro_ctrl -flatten

# mapping
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean
check -assert -noinit
stat -liberty $liberty

# outputs
write_json $out/tayro_ctrl.json
write_verilog -noattr -noexpr -nohex -nodec $out/tayro_ctrl_gates.v
