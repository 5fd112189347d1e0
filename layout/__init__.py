"""BHARS layout"""
