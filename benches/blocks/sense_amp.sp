* sense_amp block bench (placeholder)
.end
