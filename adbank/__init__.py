"""adbank: pitch-matched 3.3 V I/O slices for IHP SG13G2."""
