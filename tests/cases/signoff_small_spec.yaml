# Spec of tests/test_signoff.py (rows of cells/sram6t_lv/spec.yaml on the small plan)
block: sram6t_lv_test
vdd_nominal: 0.9
specs:
  - name: read_snm
    metric: read_snm
    description: Read SNM, tt 27 C 0.9 V
    limit: {min: 0.090}
    unit: V
    where: {vdd: 0.9, sample: nominal}
    statistic: worst
    brief: "≥ 120 mV (1.2 V cell)"
    reason: "cells/sram6t_lv/spec.yaml"
  - name: hold_snm
    metric: hold_snm
    description: Hold SNM, tt 27 C 0.9 V
    limit: {min: 0.225}
    unit: V
    where: {vdd: 0.9, sample: nominal}
    statistic: worst
    brief: "≥ 300 mV (1.2 V cell)"
    reason: "cells/sram6t_lv/spec.yaml"
  - name: read_snm_impossible
    metric: read_snm
    description: a row no cell meets (the exit status and NOT_MET handling)
    limit: {min: 0.5}
    unit: V
    where: {vdd: 0.9, sample: nominal}
    statistic: worst
    brief: "-"
    reason: "test row"
  - name: area
    metric: area_um2
    description: Cell area from layout
    limit: {max: 5.0}
    unit: um2
    where: {sample: nominal}
    statistic: value
    brief: "≤ 5 um2"
    reason: "cells/sram6t_lv/spec.yaml"
