"""bonra LNA post-processing."""
