"""ADC cells built from the primitives: comparator, DAC, SAR logic and the top level."""
