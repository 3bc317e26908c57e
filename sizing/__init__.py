"""PutRailBuffer sizing flow."""
