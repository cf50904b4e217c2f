"""Own checks of drawn and simulated results."""
