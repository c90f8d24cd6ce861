block: t
specs:
  - {name: hold, metric: hold_snm, limit: {min: 0.3}, unit: V, where: {sample: nominal}, statistic: worst, reason: test}
  - {name: hold_ms, metric: hold_snm, limit: {min: 6}, unit: "", where: {sample: mc}, statistic: mu_over_sigma, reason: "one sample: no sigma, NOT RUN"}
