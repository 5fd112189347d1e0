* BHARS pattern bench simulator options
