"""Sizing and layout generation for capless digital LDOs on SKY130."""

__version__ = "0.1.0"
