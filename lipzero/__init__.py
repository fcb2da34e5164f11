"""Measurements of the lipzerodriver benches."""
