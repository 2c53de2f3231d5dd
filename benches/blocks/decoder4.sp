* decoder4 block bench (placeholder)
.end
