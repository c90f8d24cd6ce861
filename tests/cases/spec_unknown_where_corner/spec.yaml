block: t
specs:
- name: hold
  metric: hold_snm
  description: hold SNM
  limit:
    min: 0.3
  unit: V
  where:
    corner: typ
  statistic: worst
  reason: test
  brief: '>= 300 mV'
