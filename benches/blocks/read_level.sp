* read_level block bench (placeholder)
.end
