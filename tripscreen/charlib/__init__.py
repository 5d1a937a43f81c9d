"""The characterizer: tables, grid refinement, pin capacitance, driver waveform, Liberty writer and second calculation."""
