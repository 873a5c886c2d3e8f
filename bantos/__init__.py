"""BANTOS measurement and trim code."""
