block: t
specs:
- name: hold
  metric: hold_smn
  description: hold SNM
  limit:
    min: 0.3
  unit: V
  where:
    corner: tt
    sample: nominal
  statistic: worst
  reason: test
  brief: '>= 300 mV'
