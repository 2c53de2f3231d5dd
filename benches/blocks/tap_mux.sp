* tap_mux block bench (placeholder)
.end
