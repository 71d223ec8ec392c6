# Bench post-processing
