"""Post-step measurements of pearl-ladder"""
