"""SAR converter model."""
