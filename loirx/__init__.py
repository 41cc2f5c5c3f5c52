"""LOIRX receive channel: measurements and model."""
