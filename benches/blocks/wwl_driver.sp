* wwl_driver block bench (placeholder)
.end
