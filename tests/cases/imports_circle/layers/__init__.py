"""Package whose modules form layers"""
