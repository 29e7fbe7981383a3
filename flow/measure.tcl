# the logic at one corner, its liberty loaded alone
proc need { name } {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "$name is not set"
  }
  return $::env($name)
}
foreach name {FLOW_MODE FLOW_ODB FLOW_SDC FLOW_LIBS} {
  need $name
}

read_db $::env(FLOW_ODB)
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_sdc $::env(FLOW_SDC)

proc figure { name value } {
  puts "$name = $value"
}

# registers that no clock reaches, as check_setup -no_clock counts them
proc unclocked_registers {} {
  set registers 0
  set unclocked 0
  foreach pin [all_registers -clock_pins] {
    incr registers
    if { [llength [get_property $pin clocks]] == 0 } {
      incr unclocked
    }
  }
  figure registers $registers
  figure unclocked_registers $unclocked
  check_setup -verbose
}

switch $::env(FLOW_MODE) {
  clocks {
    unclocked_registers
  }
  timing {
    set_propagated_clock [all_clocks]
    read_spef [need FLOW_SPEF]
    report_parasitic_annotation

    figure time_unit_s [sta::unit_scale time]
    figure setup_slack [sta::worst_slack -max]
    figure hold_slack [sta::worst_slack -min]

    unclocked_registers

    report_checks -path_delay max -group_path_count 3
    report_checks -path_delay min -group_path_count 3
  }
  power {
    # a locked loop at NFRAC 8.825: fbc runs at the reference rate
    create_clock -name fbc -period 2000 [get_ports fbc]
    set_propagated_clock [all_clocks]
    read_spef [need FLOW_SPEF]

    # data inputs: the bus is idle in lock, and fcnt counts ck/2 (2.21 GHz at 4.41 GHz)
    # for 64 of every 68 reference cycles, so q0 makes 4.15 transitions a cycle and each
    # higher bit half as many. The prescalers qp and rb0 toggle on every ck and ckb edge,
    # and rb1 as often as q0.
    set_power_activity -input_ports [get_ports {rst_n reg_write reg_addr[*] reg_wdata[*]}] \
      -activity 0 -clock refclk
    for { set bit 0 } { $bit < 10 } { incr bit } {
      set_power_activity -input_ports [get_ports "count\[$bit\]"] \
        -activity [expr { 4.15 / (1 << $bit) }] -clock refclk
    }
    set_power_activity -input_ports [get_ports {qp rb[0]}] -activity 8.3 -clock refclk
    set_power_activity -input_ports [get_ports {rb[1]}] -activity 4.15 -clock refclk

    # registers, by their outputs
    # The rest of the refclk domain runs the lock windows' cycle counters and the Gray
    # count, about five transitions a cycle over some 300 flops, taken as 0.02 a flop.
    # The accumulator, its error and the weight code look random at 8.825, and bit 0 of
    # the modulus changes on 35 % of the edges (no carry on 17.5 %). In lock every fbc
    # cycle sees a reference edge, so the watchdog stays at zero.
    set outputs [get_pins -of_objects [all_registers -cells] -filter "direction == output"]
    set_power_activity -pins $outputs -activity 0.02 -clock refclk
    set_power_activity -pins [get_pins -of_objects [all_registers -clock fbc -cells] \
      -filter "direction == output"] -activity 0 -clock fbc
    foreach {pattern clock activity} {
      modulator.acc* fbc 0.5
      modulator.err* fbc 0.5
      modulator.weight* fbc 0.5
      modulator.mod[0]* fbc 0.35
      feedback_monitor.gray* fbc 0.5
      reference_gray* refclk 0.5
    } {
      set cells [get_cells $pattern]
      if { [llength $cells] == 0 } {
        error "no register matches $pattern"
      }
      set_power_activity -pins [get_pins -of_objects $cells -filter "direction == output"] \
        -activity $activity -clock $clock
    }

    report_activity_annotation
    report_power
    figure power_w [lindex [sta::design_power [sta::cmd_scene]] 3]

    # cells without fillers and taps, and the core
    set block [ord::get_db_block]
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set area 0
    foreach inst [$block getInsts] {
      set master [$inst getMaster]
      if { [lsearch {CORE CORE_TIEHIGH CORE_TIELOW} [$master getType]] >= 0 } {
        set area [expr { $area + double([$master getWidth]) * [$master getHeight] }]
      }
    }
    figure area_um2 [expr { $area / $dbu / $dbu }]
    set core [$block getCoreArea]
    figure core_area_um2 [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]
  }
  default {
    error "FLOW_MODE must be clocks, timing or power, not $::env(FLOW_MODE)"
  }
}
