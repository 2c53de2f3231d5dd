* ref_ladder block bench (placeholder)
.end
