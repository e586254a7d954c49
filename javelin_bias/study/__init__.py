"""Sizing study of the mirror"""
