* wbl_driver block bench (placeholder)
.end
