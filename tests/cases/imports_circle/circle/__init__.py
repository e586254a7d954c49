"""Package with an import circle hidden in a function"""
