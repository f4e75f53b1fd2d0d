"""sibvref measurement and model code"""
