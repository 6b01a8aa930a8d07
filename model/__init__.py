"""labscaledloop system model: spectrum, CIFB loop, scaling, linear-mode criterion, capacitor ratios."""
