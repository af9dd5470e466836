"""TXPLL loop model and the measurement code of its benches."""
