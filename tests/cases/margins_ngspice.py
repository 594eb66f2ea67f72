#!/usr/bin/env python3
# Stands in for ngspice -b on a margins deck: prints a device_op line for each judged device, or the
# fault named by MARGINS_FAULT (nan, garbage, drop, failed_op).
import os
import re
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
fault = os.environ.get("MARGINS_FAULT", "")
indices = [int(index) for index in re.findall(r"^let vds(\d+) = ", deck, re.MULTILINE)]
if fault == "failed_op":
    print("Error: no convergence in op")
    print("op simulation(s) aborted")
for index in indices:
    vds, vdsat = -(0.2 + 0.001 * index), 0.05
    if index == 3 and fault == "nan":
        print(f"device_op {index} nan {vdsat}")
    elif index == 3 and fault == "garbage":
        print(f"device_op {index} $&vds{index} $&vdsat{index}")
    elif index == 3 and fault == "drop":
        continue
    else:
        print(f"device_op {index} {vds} {vdsat}")
print("margins_finished")
