"""Python model of hammock-gain, fed from block simulations at one corner."""
