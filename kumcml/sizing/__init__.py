# Sizing
