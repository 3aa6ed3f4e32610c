# Hardening
"""The hardening rule check and the upset study."""
