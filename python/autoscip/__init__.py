"""Design and measurement code of the autoscip switched-capacitor interpolator."""
