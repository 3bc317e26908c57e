"""PutRailBuffer model fit."""
