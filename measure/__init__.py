"""Measurements that the wakeclk benches make on ngspice results."""
