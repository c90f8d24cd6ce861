block: t
specs:
- name: hold
  metric: hold_snm
  description: hold SNM
  limit:
    min: high
  unit: V
  where:
    corner: tt
    sample: nominal
  statistic: worst
  reason: test
  brief: '>= 300 mV'
