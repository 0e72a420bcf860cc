"""hacklet: PAM4 ghost-signalling write-data transmitter."""
