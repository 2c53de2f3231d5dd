* precharge block bench (placeholder)
.end
