"""Timing with our Liberty: report_dcalc records, delay decks, the one stage, SDF and mapping."""
