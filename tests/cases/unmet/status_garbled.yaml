# Test input: a status file cut off mid-line (must make `unmet` exit non-zero).
ids:
  B1: {status: not built, reason: "not started"
  B2:
