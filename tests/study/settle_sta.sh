#!/bin/sh
# the reinforced version's settling in doc/study.rst against OpenSTA's latest arrival at the same output, with
# the study deck's load and its 1 ns rail-to-rail edge, 0.6 ns between the Liberty's 20 % and 80 % thresholds
. tests/lib.sh

against_sta() {  # corner
    python3 - "$1" "$scratch/$1" <<'PY'
import re, sys
from pathlib import Path
sys.path.insert(0, "benches")
import stages

corner, work = sys.argv[1], Path(sys.argv[2])
work.mkdir(parents=True)
row = re.search(rf"(?m)^{corner} +0\.5 +\d+ +reinforced +(\d+\.\d+) +(GT|EQ|LT) at ", Path("doc/study.rst").read_text())
if not row:
    sys.exit(f"doc/study.rst has no settling row of the reinforced version at {corner}")
settling, output = float(row[1]), row[2]
text = "\n".join([f"read_liberty {Path(f'lib/zh33__{corner}.lib').resolve()}",
                  f"read_verilog {Path('block/netlist/comparator_reinforced.v').resolve()}", "link_design comparator",
                  "set_input_transition 0.6 [all_inputs]", "set_load 0.015 [all_outputs]",
                  f"report_checks -unconstrained -path_delay max -to [get_ports {output}] -digits 4", ""])
found = re.findall(r"(?m)^\s+(\d+\.\d+)\s+data arrival time$", stages.run_sta(work, text))
if len(found) != 1:
    sys.exit(f"OpenSTA gave {len(found)} arrival times at {output}, see {work / 'sta.out'}")
arrival = float(found[0])
print(f"{corner}: settling of {output} {settling:.2f} ns in doc/study.rst, OpenSTA's latest arrival {arrival:.3f} ns, "
      f"ratio {settling / arrival:.2f}")
sys.exit(not 0.5 <= settling / arrival <= 2)
PY
}
expect_pass_shown "settling at tt_025C_3v30 within a factor of 2 of OpenSTA's arrival" against_sta tt_025C_3v30
expect_pass_shown "settling at ss_125C_3v30 within a factor of 2 of OpenSTA's arrival" against_sta ss_125C_3v30

summary
