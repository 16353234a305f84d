"""WHIPS: leakage-gated sequential cells for SKY130."""
