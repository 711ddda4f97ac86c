"""Dalgem: a fully differential 5 MHz gm-C low-pass filter on IHP SG13G2.

This package holds the measurements that the ngspice benches' post scripts use (dalgem.measure).
"""
