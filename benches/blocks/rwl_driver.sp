* rwl_driver block bench (placeholder)
.end
