* ref_sample block bench (placeholder)
.end
