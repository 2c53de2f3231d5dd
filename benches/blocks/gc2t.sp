* gc2t block bench (placeholder)
.end
