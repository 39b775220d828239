"""woomix measurement code for the bench post steps."""
