#!/usr/bin/env python3
# SAR logic through the stock flow

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
PROJECT_DIR = FLOW_DIR.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_logic"
CORNERS = ("slow", "fast")

TIMING_TCL = r"""
define_corners slow fast
read_liberty -corner slow {slow_lib}
read_liberty -corner fast {fast_lib}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef

# Latch margin to the closing edge
# A latch whose data arrives while it is open borrows the time and reports a slack of zero, so take the
# borrow that is left instead.
proc latch_margin {{corner pin}} {{
  sta::redirect_string_begin
  report_checks -corner $corner -path_delay max -to $pin -digits 4
  set text [sta::redirect_string_end]
  if {{![regexp {{max time borrow\s+(-?[0-9.]+)}} $text -> limit]
       || ![regexp {{actual time borrow\s+(-?[0-9.]+)}} $text -> borrowed]}} {{
    error "no time borrowing reported at $pin"
  }}
  return [expr {{$limit - $borrowed}}]
}}

# Report the worst check of each corner
foreach corner {{slow fast}} {{
  foreach {{check delay}} {{setup max hold min}} {{
    # Collect the ends first, because a report invalidates them
    set ends {{}}
    foreach path_end [find_timing_paths -corner $corner -path_delay $delay -group_path_count 100000 -endpoint_path_count 1] {{
      set latch [expr {{$check == "setup" && [$path_end is_latch_check]}}]
      lappend ends [list [get_full_name [get_property $path_end endpoint]] $latch [get_property $path_end slack]]
    }}
    set worst ""
    set worst_pin ""
    set count 0
    foreach end $ends {{
      lassign $end pin latch slack
      if {{$latch}} {{
        set slack [latch_margin $corner [get_pins $pin]]
      }}
      incr count
      if {{$worst == "" || $slack < $worst}} {{
        set worst $slack
        set worst_pin $pin
      }}
    }}
    if {{$count == 0}} {{
      error "no $check checks at the $corner corner"
    }}
    puts "result $check $corner $worst $count $worst_pin"
  }}
}}

# Time the comparator through each latch to the DAC
set latches [all_registers -level_sensitive]
set latch_data [get_pins -of_objects $latches -filter "direction == input && name == D"]
set dac_ports [get_ports {{dacp[*] dacn[*]}}]
set entry [dict create]
set reached [dict create]
foreach path_end [find_timing_paths -corner slow -path_delay max -to $latch_data -group_path_count 1000 -endpoint_path_count 1] {{
  set latch [get_full_name [get_cells -of_objects [$path_end pin]]]
  dict set reached $latch [get_property [lindex [get_property $path_end points] end] arrival]
}}
foreach path_end [find_timing_paths -corner slow -path_delay max -from [get_ports {{cmpp cmpn}}] -to $latch_data -group_path_count 1000 -endpoint_path_count 1] {{
  set points [get_property $path_end points]
  set start [get_property [lindex $points 0] arrival]
  set latch [get_full_name [get_cells -of_objects [$path_end pin]]]
  dict set entry $latch [expr {{[get_property [lindex $points end] arrival] - $start}}]
}}
set worst ""
foreach path_end [find_timing_paths -corner slow -path_delay max -from $latches -to $dac_ports -group_path_count 1000 -endpoint_path_count 1] {{
  set port [get_full_name [get_property $path_end endpoint]]
  set points [get_property $path_end points]
  set latch [get_full_name [get_cells -of_objects [get_property [lindex $points 0] pin]]]
  if {{![dict exists $entry $latch] || ![dict exists $reached $latch]}} {{
    error "$latch drives $port but is not reached from cmpp or cmpn"
  }}
  set output [expr {{[get_property [lindex $points end] arrival] - [dict get $reached $latch]}}]
  set total [expr {{[dict get $entry $latch] + $output}}]
  puts "path $port $latch [format %.4f [dict get $entry $latch]] [format %.4f $output] [format %.4f $total]"
  if {{$worst == "" || $total > $worst}} {{
    set worst $total
  }}
}}
if {{$worst == ""}} {{
  error "no path from the latches to dacp or dacn"
}}
puts "result dac_path slow $worst"

# Time the clock to the other outputs
foreach path_end [find_timing_paths -corner slow -path_delay max -to [get_ports {{hold cmp_en data[*] valid}}] -group_path_count 100 -endpoint_path_count 1] {{
  set arrival [get_property [lindex [get_property $path_end points] end] arrival]
  puts "output [get_full_name [get_property $path_end endpoint]] [format %.4f $arrival]"
}}

# Print the worst paths
report_checks -corner slow -path_delay max -from [get_ports {{cmpp cmpn}}] -digits 3
report_checks -corner slow -path_delay max -from $latches -to $dac_ports -digits 3
report_checks -corner slow -path_delay max -group_path_count 3 -format end
report_checks -corner fast -path_delay min -group_path_count 3 -format end
report_checks -corner fast -path_delay min -digits 3
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow(work):
    log = work / "make.log"
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES", "1"))
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={work}"]
    print(f"running the stock flow into {work}", flush=True)
    start = time.time()
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment).returncode
    print(f"flow finished in {time.time() - start:.0f} s with status {status}", flush=True)
    if status != 0:
        fail(f"the flow failed (see {log})")


def read_violations(logs):
    route = logs / "5_2_route.json"
    if not route.is_file():
        fail(f"no {route}")
    metrics = json.loads(route.read_text())
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    missing = [key for key in keys if key not in metrics]
    if missing:
        fail(f"{route} lacks {', '.join(missing)}")
    drc, antenna = (int(metrics[key]) for key in keys)
    print(f"routing DRC errors {drc}, nets with antenna violations {antenna}", flush=True)
    return drc + antenna


def read_timing(work, results):
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"no {results / name}")

    library = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref/sg13g2_stdcell/lib"
    script = work / "timing.tcl"
    script.write_text(TIMING_TCL.format(slow_lib=library / "sg13g2_stdcell_slow_1p08V_125C.lib",
                                        fast_lib=library / "sg13g2_stdcell_fast_1p32V_m40C.lib",
                                        results=results))
    log = work / "timing.log"
    print("timing the routed block at both corners", flush=True)
    with open(log, "w") as stream:
        status = subprocess.run(["openroad", "-no_init", "-exit", str(script)], stdout=stream,
                                stderr=subprocess.STDOUT, cwd=work).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        fail(f"timing failed (see {log})")

    results_found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0] == "result":
            results_found[(fields[1], fields[2])] = float(fields[3])
            if fields[1] in ("setup", "hold"):
                print(f"{fields[1]} at {fields[2]}: worst {float(fields[3]):.3f} ns over {fields[4]} "
                      f"endpoints, at {fields[5]}", flush=True)
        elif len(fields) == 6 and fields[0] == "path":
            print(f"cmp to {fields[1]} through {fields[2]}: {float(fields[5]):.3f} ns", flush=True)
        elif len(fields) == 3 and fields[0] == "output":
            print(f"clk to {fields[1]} at slow: {float(fields[2]):.3f} ns", flush=True)

    expected = [(check, corner) for check in ("setup", "hold") for corner in CORNERS] + [("dac_path", "slow")]
    missing = [f"{check} {corner}" for check, corner in expected if (check, corner) not in results_found]
    if missing:
        fail(f"timing gave no {', '.join(missing)} (see {log})")
    return results_found


def main():
    parser = argparse.ArgumentParser()
    default = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else PROJECT_DIR / "build/flow"
    parser.add_argument("--work", type=Path, default=default, help="work folder of the flow")
    parser.add_argument("--reuse", action="store_true", help="time an earlier run without rerunning the flow")
    arguments = parser.parse_args()

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if name not in os.environ:
            fail(f"{name} is not set")

    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not arguments.reuse:
        run_flow(work)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    violations = read_violations(logs)
    timing = read_timing(work, results)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(timing[('setup', corner)] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(timing[('hold', corner)] for corner in CORNERS):.4f}")
    print(f"dac_path_ns = {timing[('dac_path', 'slow')]:.4f}")


if __name__ == "__main__":
    main()
