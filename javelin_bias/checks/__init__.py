"""Hand checks of drawn cells"""
