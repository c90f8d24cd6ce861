block: t
specs:
- name: hold
  metric: hold_snm
  description: hold SNM
  limit:
    min: 0.1
    max: 0.5
  unit: V
  where:
    corner: tt
    sample: nominal
  statistic: worst
  reason: test
  brief: '>= 300 mV'
