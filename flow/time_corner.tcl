read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# A design with no timed path gives an infinite slack, which must not pass as a figure.
foreach {check delay} {setup max hold min} {
  set slack [worst_slack -$delay]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts stderr "time_corner: no $check slack at $::env(CORNER) ($slack)"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.4f" $check $::env(CORNER) $slack]
}
